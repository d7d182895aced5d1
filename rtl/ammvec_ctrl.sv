// Phase decoder and trim registers for the ammvec phase shifter.
// The first register stage takes the 6-bit phase index (in 5-bit mode, with mode low, code k is index
// 2k) as its quadrant and the weight magnitudes of its place in the first quadrant, with the mute request.
// On the next edge we turn those magnitudes into the quadrant, sign them and register the straight,
// cross and bleed enable of every cell, or every bleed in mute, so the enables follow the inputs two edges later.
// The trims load only with trim_load, never on a phase change.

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
   function automatic logic [23:0] decode(input logic [1:0] quadrant, input logic [7:0] magnitudes,
                                          input logic muted);
      logic [3:0] magnitude_i, magnitude_q;
      {magnitude_i, magnitude_q} = quadrant[0] ? {magnitudes[3:0], magnitudes[7:4]} : magnitudes;
      decode = muted ? {2{CHANNEL_MUTED}}
                     : {cell_enables(^quadrant, magnitude_i), cell_enables(~quadrant[1], magnitude_q)};
   endfunction

   // first stage: quadrant, first-quadrant magnitudes and mute
   // The table is split across the two stages to balance them. With the whole table after the
   // register, the slow corner misses setup by 0.48 ns, and with it all ahead, by 0.23 ns.
   logic [5:0] index;
   logic [1:0] quadrant;
   logic [7:0] magnitudes;
   logic       muted;

   assign index = mode ? phase : {phase[4:0], 1'b0};

   always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
         quadrant   <= 2'd0;
         magnitudes <= quadrant_weights(4'd0);
         muted      <= 1'b0;
      end else begin
         quadrant   <= index[5:4];
         magnitudes <= quadrant_weights(index[3:0]);
         muted      <= mute;
      end

   // enables
   always_ff @(posedge clk or negedge rst_n)
      if (!rst_n)
         {en_st_i, en_cr_i, en_bl_i, en_st_q, en_cr_q, en_bl_q} <= decode(2'd0, quadrant_weights(4'd0), 1'b0);
      else
         {en_st_i, en_cr_i, en_bl_i, en_st_q, en_cr_q, en_bl_q} <= decode(quadrant, magnitudes, muted);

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
