// ammvec_ctrl flattened to vectors for ngspice d_cosim under Icarus
//
// The outputs are split into two vectors because the ngspice Icarus shim handles at most
// 32 bits in one port, and a 33-bit port hangs the simulation. Icarus keeps the declared
// port order, and the shim maps each d_cosim pin list onto the ports in that order, most
// significant bit first.
//
//   d_in pin  port bit          signal     d_out pin  port bit          signal
//   0         inputs[19]        clk        0-3        enables[23:20]    en_st_i[3:0]
//   1         inputs[18]        rst_n      4-7        enables[19:16]    en_cr_i[3:0]
//   2         inputs[17]        trim_load  8-11       enables[15:12]    en_bl_i[3:0]
//   3         inputs[16]        mode       12-15      enables[11:8]     en_st_q[3:0]
//   4         inputs[15]        mute       16-19      enables[7:4]      en_cr_q[3:0]
//   5-10      inputs[14:9]      phase      20-23      enables[3:0]      en_bl_q[3:0]
//   11-13     inputs[8:6]       qtrim_in   24-26      trims[8:6]        qtrim[2:0]
//   14-16     inputs[5:3]       gtrim_i_in 27-29      trims[5:3]        gtrim_i[2:0]
//   17-19     inputs[2:0]       gtrim_q_in 30-32      trims[2:0]        gtrim_q[2:0]

`timescale 1ps / 1ps
`default_nettype none

module ammvec_ctrl_cosim (
   input  logic [19:0] inputs,
   output logic [23:0] enables,
   output logic [8:0]  trims
);

   ammvec_ctrl ctrl (
      .clk        (inputs[19]),
      .rst_n      (inputs[18]),
      .trim_load  (inputs[17]),
      .mode       (inputs[16]),
      .mute       (inputs[15]),
      .phase      (inputs[14:9]),
      .qtrim_in   (inputs[8:6]),
      .gtrim_i_in (inputs[5:3]),
      .gtrim_q_in (inputs[2:0]),
      .en_st_i    (enables[23:20]),
      .en_cr_i    (enables[19:16]),
      .en_bl_i    (enables[15:12]),
      .en_st_q    (enables[11:8]),
      .en_cr_q    (enables[7:4]),
      .en_bl_q    (enables[3:0]),
      .qtrim      (trims[8:6]),
      .gtrim_i    (trims[5:3]),
      .gtrim_q    (trims[2:0])
   );

endmodule

`default_nettype wire
