// Phase decoder and trim registers for the ammvec phase shifter.
// We register the 6-bit phase index (in 5-bit mode, with mode low, code k becomes index 2k) with the
// mute request, and on the next edge look the index up in the generated weight table and register the
// straight, cross and bleed enable of every cell, so the enables follow the inputs two edges later.
// Mute sends every cell to bleed, and the trims load only with trim_load, never on a phase change.

`default_nettype none

module ammvec_ctrl (
   input  logic       clk,
   input  logic       rst_n,
   input  logic [5:0] phase,
   input  logic       mode,
   input  logic       mute,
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
   localparam logic [11:0] CHANNEL_MUTED = {4'b0000, 4'b0000, 4'b1111};

   // {straight, cross, bleed} of one channel
   function automatic logic [11:0] cell_enables(input logic negative, input logic [3:0] magnitude);
      cell_enables = {magnitude & ~{4{negative}}, magnitude & {4{negative}}, ~magnitude};
   endfunction

   // The select is a conditional operator rather than an if, so that an unknown mute register
   // shows as unknown enables in simulation.
   function automatic logic [23:0] decode(input logic [5:0] index, input logic muted);
      logic       negative_i, negative_q;
      logic [3:0] magnitude_i, magnitude_q;
      {negative_i, magnitude_i, negative_q, magnitude_q} = phase_weights(index);
      decode = muted ? {2{CHANNEL_MUTED}}
                     : {cell_enables(negative_i, magnitude_i), cell_enables(negative_q, magnitude_q)};
   endfunction

   // index and mute
   // The mode is resolved here, ahead of the register, to keep it off the table's decode path.
   logic [5:0] index;
   logic       muted;

   always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
         index <= 6'd0;
         muted <= 1'b0;
      end else begin
         index <= mode ? phase : {phase[4:0], 1'b0};
         muted <= mute;
      end

   // enables
   always_ff @(posedge clk or negedge rst_n)
      if (!rst_n)
         {en_st_i, en_cr_i, en_bl_i, en_st_q, en_cr_q, en_bl_q} <= decode(6'd0, 1'b0);
      else
         {en_st_i, en_cr_i, en_bl_i, en_st_q, en_cr_q, en_bl_q} <= decode(index, muted);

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
