* ---------------------------------------------------------------------------
* bootstrap_switch.sp   bootstrapped NMOS sampling switch
* ---------------------------------------------------------------------------

.subckt bootstrap_switch IN OUT EN EN_B VDD VSS

* main switch
Xswitch    IN           gate        OUT          VSS          sg13_lv_nmos w=6u   l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* boost capacitor
Xboost     boost_top    boost_bottom                          cap_cmim     w=12u  l=12u

* charge phase
Xcharge    boost_top    gate        VDD          boost_top    sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
Xbottom    boost_bottom EN_B        VSS          VSS          sg13_lv_nmos w=4u    l=0.13u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* boost phase
Xpass      gate         pass_gate   boost_top    boost_top    sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
Xinput     IN           gate        boost_bottom VSS          sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
Xstart     pass_gate    EN          boost_bottom VSS          sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
Xfollow    pass_gate    gate        boost_bottom VSS          sg13_lv_nmos w=0.5u  l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
Xrelease   pass_gate    EN          VDD          VDD          sg13_lv_pmos w=0.5u  l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* gate pull-down through cascode
Xcascode   gate         VDD         cascode      VSS          sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
Xpulldown  cascode      EN_B        boost_bottom VSS          sg13_lv_nmos w=1u    l=0.13u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u

.ends bootstrap_switch
