// Phase decoder and trim registers for the ammvec phase shifter.
// On every clock edge we look the phase code up in the generated weight table and register
// the straight, cross and bleed enable of every cell, so the cells only ever see flop outputs.
// The trims load only when trim_load is high at a clock edge, and phase changes never touch them.
// Reset gives code 0 with every trim at mid code.

`default_nettype none

module ammvec_ctrl (
   input  logic       clk,
   input  logic       rst_n,
   input  logic [4:0] phase,
   input  logic       trim_load,
   input  logic [2:0] qtrim_in,
   input  logic [2:0] gtrim_i_in,
   input  logic [2:0] gtrim_q_in,
   output logic [3:0] en_st_i,
   output logic [3:0] en_cr_i,
   output logic [3:0] en_bl_i,
   output logic [3:0] en_st_q,
   output logic [3:0] en_cr_q,
   output logic [3:0] en_bl_q,
   output logic [2:0] qtrim,
   output logic [2:0] gtrim_i,
   output logic [2:0] gtrim_q
);

   `include "ammvec_table.svh"

   localparam logic [2:0] TRIM_MID = 3'd4;

   // {straight, cross, bleed} of one channel
   function automatic logic [11:0] cell_enables(input logic negative, input logic [3:0] magnitude);
      cell_enables = {magnitude & ~{4{negative}}, magnitude & {4{negative}}, ~magnitude};
   endfunction

   function automatic logic [23:0] decode(input logic [4:0] code);
      logic       negative_i, negative_q;
      logic [3:0] magnitude_i, magnitude_q;
      {negative_i, magnitude_i, negative_q, magnitude_q} = phase_weights(code);
      decode = {cell_enables(negative_i, magnitude_i), cell_enables(negative_q, magnitude_q)};
   endfunction

   // enables
   always_ff @(posedge clk or negedge rst_n)
      if (!rst_n)
         {en_st_i, en_cr_i, en_bl_i, en_st_q, en_cr_q, en_bl_q} <= decode(5'd0);
      else
         {en_st_i, en_cr_i, en_bl_i, en_st_q, en_cr_q, en_bl_q} <= decode(phase);

   // trims
   always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
         qtrim   <= TRIM_MID;
         gtrim_i <= TRIM_MID;
         gtrim_q <= TRIM_MID;
      end else if (trim_load) begin
         qtrim   <= qtrim_in;
         gtrim_i <= gtrim_i_in;
         gtrim_q <= gtrim_q_in;
      end

endmodule

`default_nettype wire
