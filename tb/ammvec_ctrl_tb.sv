// Self-checking bench of ammvec_ctrl against the phase table of the Python model.

`timescale 1ns / 1ps
`default_nettype none

module ammvec_ctrl_tb;

   localparam real PERIOD = 3.0;
   localparam logic [2:0] TRIM_MID = 3'd4;
   localparam int unsigned SEED = 32'd2400;
   localparam int RANDOM_CYCLES = 512;
   localparam int REPORTED = 20;

   // rows of the expected enables, as the table generator writes them
   localparam int FINE_ROW = 32;
   localparam int MUTE_ROW = 96;

   logic       clk = 1'b0;
   logic       rst_n = 1'b1;
   logic [5:0] phase = 6'd0;
   logic       mode = 1'b0;
   logic       mute = 1'b0;
   logic       trim_load = 1'b0;
   logic [2:0] qtrim_in = 3'd0;
   logic [2:0] gtrim_i_in = 3'd0;
   logic [2:0] gtrim_q_in = 3'd0;
   logic [3:0] en_st_i, en_cr_i, en_bl_i, en_st_q, en_cr_q, en_bl_q;
   logic [2:0] qtrim, gtrim_i, gtrim_q;

   ammvec_ctrl dut (.*);

   always #(PERIOD / 2) clk = ~clk;

   // expected state
   // The enables follow the inputs by two edges: pending_enables holds what the first register stage
   // took at the last edge, and expected_enables what the outputs must show now.
   logic [23:0] state_enables [0:MUTE_ROW];
   logic [23:0] expected_enables;
   logic [23:0] pending_enables;
   logic [8:0]  expected_trims;
   int unsigned seed = SEED;
   int failures = 0;
   int vectors = 0;

   // random draws
   function automatic int unsigned draw(input int unsigned range);
      draw = $urandom(seed) % range;
   endfunction

   function automatic logic [5:0] any_phase();
      any_phase = 6'(draw(64));
   endfunction

   function automatic logic [8:0] any_trims();
      any_trims = 9'(draw(512));
   endfunction

   function automatic logic chance(input int one_in);
      chance = one_in > 0 && draw(one_in) == 0;
   endfunction

   // In 5-bit mode phase[5] must be ignored, so it carries a random bit there.
   function automatic logic [5:0] in_mode(input logic fine, input int step);
      in_mode = fine ? 6'(step) : {1'(draw(2)), 5'(step)};
   endfunction

   function automatic logic [23:0] row_for(input logic fine, input logic muted, input logic [5:0] code);
      if (muted)
         row_for = state_enables[MUTE_ROW];
      else if (fine)
         row_for = state_enables[FINE_ROW + code];
      else
         row_for = state_enables[code[4:0]];
   endfunction

   // checks
   function automatic logic one_path_per_cell(input logic [23:0] enables);
      logic [3:0] straight_path, cross_path, bleed_path;
      one_path_per_cell = 1'b1;
      for (int channel = 0; channel < 2; channel++) begin
         {straight_path, cross_path, bleed_path} = enables[12 * channel +: 12];
         if ((straight_path | cross_path | bleed_path) !== 4'hf ||
             (straight_path & cross_path | straight_path & bleed_path | cross_path & bleed_path) !== 4'h0)
            one_path_per_cell = 1'b0;
      end
   endfunction

   task automatic check(input string step);
      logic [23:0] enables;
      logic [8:0]  trims;
      enables = {en_st_i, en_cr_i, en_bl_i, en_st_q, en_cr_q, en_bl_q};
      trims = {qtrim, gtrim_i, gtrim_q};
      vectors++;
      if (enables !== expected_enables || trims !== expected_trims || !one_path_per_cell(enables)) begin
         failures++;
         if (failures <= REPORTED)
            $display("MISMATCH at %0t in %s, mode %0d, mute %0d, phase %0d: enables %b, expected %b; trims %o, expected %o",
                     $realtime, step, mode, mute, phase, enables, expected_enables, trims, expected_trims);
      end
   endtask

   function automatic void expect_reset();
      expected_enables = state_enables[0];
      pending_enables = state_enables[0];
      expected_trims = {3{TRIM_MID}};
   endfunction

   // stimulus
   task automatic drive(input logic fine, input logic muted, input logic [5:0] code, input logic load,
                        input logic [8:0] trims);
      mode = fine;
      mute = muted;
      phase = code;
      trim_load = load;
      {qtrim_in, gtrim_i_in, gtrim_q_in} = trims;
   endtask

   task automatic capture();
      if (!rst_n)
         expect_reset();
      else begin
         expected_enables = pending_enables;
         pending_enables = row_for(mode, mute, phase);
         if (trim_load)
            expected_trims = {qtrim_in, gtrim_i_in, gtrim_q_in};
      end
   endtask

   // Every task starts and ends on a falling clock edge.
   task automatic cycle(input string step, input logic fine, input logic muted, input logic [5:0] code,
                        input logic load, input logic [8:0] trims);
      drive(fine, muted, code, load, trims);
      @(posedge clk);
      capture();
      #(PERIOD / 4);
      check(step);
      @(negedge clk);
   endtask

   task automatic walk(input string step, input logic fine, input bit descending, input int load_one_in,
                       input int mute_one_in = 0);
      int states;
      states = fine ? 64 : 32;
      for (int i = 0; i < states; i++)
         cycle(step, fine, chance(mute_one_in), in_mode(fine, descending ? states - 1 - i : i),
               chance(load_one_in), any_trims());
   endtask

   task automatic shuffled(input string step, input logic fine, input int load_one_in, input int mute_one_in = 0);
      logic [5:0] order [64];
      logic [5:0] held;
      int states, j;
      states = fine ? 64 : 32;
      for (int i = 0; i < states; i++)
         order[i] = 6'(i);
      for (int i = states - 1; i > 0; i--) begin
         j = draw(i + 1);
         held = order[i];
         order[i] = order[j];
         order[j] = held;
      end
      for (int i = 0; i < states; i++)
         cycle(step, fine, chance(mute_one_in), in_mode(fine, order[i]), chance(load_one_in), any_trims());
   endtask

   // Assert reset a third of a period before the rising edge, check it before the edge arrives,
   // hold it over one edge with new trims loading, then release it on the falling edge.
   task automatic reset_during(input string step, input logic fine, input logic muted);
      drive(fine, muted, any_phase(), 1'b1, any_trims());
      #(PERIOD / 6);
      rst_n = 1'b0;
      expect_reset();
      #(PERIOD / 12);
      check({step, ", reset asserted"});
      @(posedge clk);
      capture();
      #(PERIOD / 4);
      check({step, ", reset held over an edge"});
      @(negedge clk);
      rst_n = 1'b1;
   endtask

   // A pulse that starts and ends between two rising edges still resets every register.
   task automatic reset_pulse(input string step, input logic fine, input logic muted, input logic [5:0] code);
      drive(fine, muted, code, 1'b1, any_trims());
      #(PERIOD / 12);
      rst_n = 1'b0;
      expect_reset();
      #(PERIOD / 12);
      check({step, ", short reset"});
      #(PERIOD / 12);
      rst_n = 1'b1;
      @(posedge clk);
      capture();
      #(PERIOD / 4);
      check({step, ", first edge after reset"});
      @(negedge clk);
   endtask

   // sequence
   string enables_file;

   initial begin
      $timeformat(-9, 2, " ns", 0);
      if (!$value$plusargs("enables=%s", enables_file))
         $fatal(1, "give the expected enables with +enables=FILE");
      $readmemb(enables_file, state_enables);
      foreach (state_enables[row])
         if ($isunknown(state_enables[row]))
            $fatal(1, "%s holds no full row %0d of %0d", enables_file, row, MUTE_ROW + 1);

      // power-up reset
      drive(1'b1, 1'b1, 6'd45, 1'b1, any_trims());
      #(PERIOD / 12);
      rst_n = 1'b0;
      expect_reset();
      #(PERIOD / 12);
      check("power-up reset");
      @(negedge clk);
      repeat (2) begin
         drive(1'(draw(2)), 1'(draw(2)), any_phase(), 1'b1, any_trims());
         @(posedge clk);
         capture();
         #(PERIOD / 4);
         check("power-up reset held");
         @(negedge clk);
      end
      rst_n = 1'b1;

      // phase walks in 5-bit mode with the trims held
      walk("5-bit ascending walk, no trim load", 1'b0, 1'b0, 0);
      cycle("trim load", 1'b0, 1'b0, 6'd31, 1'b1, any_trims());
      walk("5-bit descending walk, no trim load", 1'b0, 1'b1, 0);
      shuffled("5-bit shuffled codes, no trim load", 1'b0, 0);

      // the same in 6-bit mode
      walk("6-bit ascending walk, no trim load", 1'b1, 1'b0, 0);
      cycle("trim load", 1'b1, 1'b0, 6'd63, 1'b1, any_trims());
      walk("6-bit descending walk, no trim load", 1'b1, 1'b1, 0);
      shuffled("6-bit shuffled indices, no trim load", 1'b1, 0);

      // mode changes, with the phase held and moving
      for (int i = 0; i < 64; i++)
         cycle("mode toggles, phase held", 1'(i % 2), 1'b0, 6'(i), 1'b0, any_trims());
      for (int i = 0; i < 64; i++)
         cycle("mode toggles, phase moves", 1'(i % 2), 1'b0, any_phase(), chance(8), any_trims());

      // mute on and off in each mode
      for (int fine = 0; fine < 2; fine++) begin
         cycle("before mute", 1'(fine), 1'b0, in_mode(1'(fine), 4), 1'b0, any_trims());
         repeat (6)
            cycle("mute held, phase moves", 1'(fine), 1'b1, any_phase(), chance(3), any_trims());
         repeat (3)
            cycle("after mute", 1'(fine), 1'b0, any_phase(), 1'b0, any_trims());
         cycle("mute for one edge", 1'(fine), 1'b1, any_phase(), 1'b0, any_trims());
         repeat (2)
            cycle("after a one-edge mute", 1'(fine), 1'b0, any_phase(), 1'b0, any_trims());
         walk("walk with mute now and then", 1'(fine), 1'b0, 4, 3);
      end
      repeat (32)
         cycle("mode changes in mute", 1'(draw(2)), 1'b1, any_phase(), 1'b0, any_trims());
      repeat (64)
         cycle("mode and mute change together", 1'(draw(2)), 1'(draw(2)), any_phase(), 1'b0, any_trims());

      // trims loading between phase changes
      repeat (8) begin
         cycle("trim load, phase held", mode, mute, phase, 1'b1, any_trims());
         cycle("trim inputs move, no load", mode, mute, phase, 1'b0, any_trims());
      end
      shuffled("5-bit shuffled codes, some trim loads", 1'b0, 4);
      shuffled("6-bit shuffled indices, some trim loads and mutes", 1'b1, 4, 4);

      // resets in the middle of each kind of activity
      walk("5-bit walk before reset", 1'b0, 1'b0, 3);
      reset_during("5-bit walk", 1'b0, 1'b0);
      walk("6-bit walk after reset", 1'b1, 1'b0, 3);
      reset_during("6-bit walk", 1'b1, 1'b0);
      walk("5-bit walk after reset", 1'b0, 1'b1, 3);
      repeat (3)
         cycle("mute before reset", 1'b1, 1'b1, any_phase(), 1'b0, any_trims());
      reset_during("mute held, 6-bit", 1'b1, 1'b1);
      repeat (3)
         cycle("mute held through reset", 1'b1, 1'b1, any_phase(), 1'b0, any_trims());
      repeat (3)
         cycle("mute before reset", 1'b0, 1'b1, any_phase(), 1'b0, any_trims());
      reset_during("mute held, 5-bit", 1'b0, 1'b1);
      repeat (3)
         cycle("after mute and reset", 1'b0, 1'b0, any_phase(), 1'b0, any_trims());
      cycle("mode change before reset", 1'b1, 1'b0, any_phase(), 1'b0, any_trims());
      reset_during("mode change", 1'b0, 1'b0);
      cycle("mode change after reset", 1'b1, 1'b0, any_phase(), 1'b0, any_trims());
      cycle("trim load before reset", 1'b0, 1'b0, any_phase(), 1'b1, any_trims());
      reset_during("right after a trim load", 1'b1, 1'b0);
      reset_pulse("pulse between edges, 5-bit", 1'b0, 1'b0, 6'd12);
      reset_pulse("pulse between edges, 6-bit", 1'b1, 1'b0, 6'd25);
      reset_pulse("pulse between edges, mute", 1'b1, 1'b1, 6'd40);
      cycle("after a reset pulse in mute", 1'b1, 1'b0, 6'd41, 1'b0, any_trims());

      // random traffic
      for (int i = 0; i < RANDOM_CYCLES; i++) begin
         if (draw(64) == 0)
            reset_during("random traffic", 1'(draw(2)), 1'(draw(2)));
         else
            cycle("random traffic", draw(8) == 0 ? ~mode : mode, draw(8) == 0, draw(4) == 0 ? phase : any_phase(),
                  draw(4) == 0, any_trims());
      end
      shuffled("5-bit shuffled codes at the end", 1'b0, 2, 8);
      shuffled("6-bit shuffled indices at the end", 1'b1, 2, 8);

      $display("failures = %0d", failures);
      $display("vectors = %0d", vectors);
      $finish;
   end

endmodule

`default_nettype wire
