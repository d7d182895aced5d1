// Unknown outputs of ammvec_ctrl under reset, with every other input unknown.

`timescale 1ns / 1ps
`default_nettype none

module ammvec_ctrl_reset_tb;

   localparam real PERIOD = 3.0;

   logic       clk = 1'bx;
   logic       rst_n = 1'bx;
   logic [5:0] phase = 'x;
   logic       mode = 1'bx;
   logic       mute = 1'bx;
   logic       trim_load = 1'bx;
   logic [2:0] qtrim_in = 'x;
   logic [2:0] gtrim_i_in = 'x;
   logic [2:0] gtrim_q_in = 'x;
   logic [3:0] en_st_i, en_cr_i, en_bl_i, en_st_q, en_cr_q, en_bl_q;
   logic [2:0] qtrim, gtrim_i, gtrim_q;

   ammvec_ctrl dut (.*);

   int unknowns = 0;

   task automatic count(input string step);
      logic [32:0] outputs;
      int found;
      outputs = {en_st_i, en_cr_i, en_bl_i, en_st_q, en_cr_q, en_bl_q, qtrim, gtrim_i, gtrim_q};
      found = 0;
      foreach (outputs[i])
         if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
            found++;
      if (found > 0)
         $display("%0d unknown output bits %s: %b", found, step, outputs);
      unknowns += found;
   endtask

   initial begin
      #(PERIOD);
      rst_n = 1'b0;
      #(PERIOD / 4);
      count("after reset");

      // rising edge with reset held
      clk = 1'b0;
      #(PERIOD / 2);
      clk = 1'b1;
      #(PERIOD / 4);
      count("after a rising edge under reset");

      // The first edge after reset moves the reset index and mute registers into the enables. The
      // phase, mode and mute inputs stay unknown, so a register that reset missed shows here.
      clk = 1'b0;
      trim_load = 1'b0;
      #(PERIOD / 4);
      rst_n = 1'b1;
      #(PERIOD / 4);
      clk = 1'b1;
      #(PERIOD / 4);
      count("after the first edge out of reset");

      $display("reset_unknowns = %0d", unknowns);
      $finish;
   end

endmodule

`default_nettype wire
