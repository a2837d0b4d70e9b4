// ----------------------------------------------------------------------------
// sar_logic_shell.sv   sar_logic with packed ports for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// One input and one output vector keep the port order fixed for d_cosim.
// DACN is left out and made from DACP by kit inverters in the netlist,
// because the Icarus interface of ngspice 45 hangs with more than 32 outputs.
module sar_logic_shell (
  input  logic [20:0] in_bits,
  output logic [25:0] out_bits
);

  logic [9:0] dac_n;

  sar_logic logic_core (
    .CLK       (in_bits[20]),
    .RST_N     (in_bits[19]),
    .PD        (in_bits[18]),
    .START     (in_bits[17]),
    .BURST     (in_bits[16]),
    .BLEN      (in_bits[15:12]),
    .TEST_EN   (in_bits[11]),
    .TEST_CODE (in_bits[10:1]),
    .DEC       (in_bits[0]),
    .DOUT      (out_bits[25:16]),
    .DONE      (out_bits[15]),
    .CMP_OUT   (out_bits[14]),
    .READY     (out_bits[13]),
    .PDA       (out_bits[12]),
    .SAMPLE    (out_bits[11]),
    .CONV      (out_bits[10]),
    .DACP      (out_bits[9:0]),
    .DACN      (dac_n)
  );

endmodule
