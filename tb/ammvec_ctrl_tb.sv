// Self-checking bench of ammvec_ctrl against the phase table of the Python model.

`timescale 1ns / 1ps
`default_nettype none

module ammvec_ctrl_tb;

   localparam real PERIOD = 3.0;
   localparam logic [2:0] TRIM_MID = 3'd4;
   localparam int unsigned SEED = 32'd2400;
   localparam int RANDOM_CYCLES = 256;
   localparam int REPORTED = 20;

   logic       clk = 1'b0;
   logic       rst_n = 1'b1;
   logic [4:0] phase = 5'd0;
   logic       trim_load = 1'b0;
   logic [2:0] qtrim_in = 3'd0;
   logic [2:0] gtrim_i_in = 3'd0;
   logic [2:0] gtrim_q_in = 3'd0;
   logic [3:0] en_st_i, en_cr_i, en_bl_i, en_st_q, en_cr_q, en_bl_q;
   logic [2:0] qtrim, gtrim_i, gtrim_q;

   ammvec_ctrl dut (.*);

   always #(PERIOD / 2) clk = ~clk;

   // expected state
   logic [23:0] phase_enables [0:31];
   logic [23:0] expected_enables;
   logic [8:0]  expected_trims;
   int unsigned seed = SEED;
   int failures = 0;
   int vectors = 0;

   // random draws
   function automatic int unsigned draw(input int unsigned range);
      draw = $urandom(seed) % range;
   endfunction

   function automatic logic [4:0] any_code();
      any_code = 5'(draw(32));
   endfunction

   function automatic logic [8:0] any_trims();
      any_trims = 9'(draw(512));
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
            $display("MISMATCH at %0t in %s, phase %0d: enables %b, expected %b; trims %o, expected %o",
                     $realtime, step, phase, enables, expected_enables, trims, expected_trims);
      end
   endtask

   function automatic void expect_reset();
      expected_enables = phase_enables[0];
      expected_trims = {3{TRIM_MID}};
   endfunction

   // stimulus
   task automatic drive(input logic [4:0] code, input logic load, input logic [8:0] trims);
      phase = code;
      trim_load = load;
      {qtrim_in, gtrim_i_in, gtrim_q_in} = trims;
   endtask

   task automatic capture();
      if (!rst_n)
         expect_reset();
      else begin
         expected_enables = phase_enables[phase];
         if (trim_load)
            expected_trims = {qtrim_in, gtrim_i_in, gtrim_q_in};
      end
   endtask

   // Every task starts and ends on a falling clock edge.
   task automatic cycle(input string step, input logic [4:0] code, input logic load, input logic [8:0] trims);
      drive(code, load, trims);
      @(posedge clk);
      capture();
      #(PERIOD / 4);
      check(step);
      @(negedge clk);
   endtask

   task automatic walk(input string step, input bit descending, input int load_one_in);
      for (int i = 0; i < 32; i++)
         cycle(step, 5'(descending ? 31 - i : i), load_one_in > 0 && draw(load_one_in) == 0, any_trims());
   endtask

   task automatic shuffled(input string step, input int load_one_in);
      logic [4:0] order [32];
      logic [4:0] held;
      int j;
      foreach (order[i])
         order[i] = 5'(i);
      for (int i = 31; i > 0; i--) begin
         j = draw(i + 1);
         held = order[i];
         order[i] = order[j];
         order[j] = held;
      end
      foreach (order[i])
         cycle(step, order[i], load_one_in > 0 && draw(load_one_in) == 0, any_trims());
   endtask

   // Assert reset a third of a period before the rising edge, check it before the edge arrives,
   // hold it over one edge with new trims loading, then release it on the falling edge.
   task automatic reset_during(input string step);
      drive(any_code(), 1'b1, any_trims());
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
   task automatic reset_pulse(input string step, input logic [4:0] code);
      drive(code, 1'b1, any_trims());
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
      $readmemb(enables_file, phase_enables);
      foreach (phase_enables[code])
         if ($isunknown(phase_enables[code]))
            $fatal(1, "%s holds no full row for phase code %0d", enables_file, code);

      // power-up reset
      drive(5'd17, 1'b1, any_trims());
      #(PERIOD / 12);
      rst_n = 1'b0;
      expect_reset();
      #(PERIOD / 12);
      check("power-up reset");
      @(negedge clk);
      repeat (2) begin
         drive(any_code(), 1'b1, any_trims());
         @(posedge clk);
         capture();
         #(PERIOD / 4);
         check("power-up reset held");
         @(negedge clk);
      end
      rst_n = 1'b1;

      // phase walks with the trims held
      walk("ascending walk, no trim load", 1'b0, 0);
      cycle("trim load", 5'd31, 1'b1, any_trims());
      walk("descending walk, no trim load", 1'b1, 0);
      shuffled("shuffled codes, no trim load", 0);

      // trims loading between phase changes
      repeat (8) begin
         cycle("trim load, phase held", phase, 1'b1, any_trims());
         cycle("trim inputs move, no load", phase, 1'b0, any_trims());
      end
      shuffled("shuffled codes, some trim loads", 4);

      // resets in the middle of activity
      reset_during("after shuffled codes");
      walk("ascending walk after reset", 1'b0, 3);
      cycle("trim load before reset", any_code(), 1'b1, any_trims());
      reset_during("right after a trim load");
      reset_pulse("pulse between edges", 5'd12);

      // random traffic
      for (int i = 0; i < RANDOM_CYCLES; i++) begin
         if (draw(64) == 0)
            reset_during("random traffic");
         else
            cycle("random traffic", draw(4) == 0 ? phase : any_code(), draw(4) == 0, any_trims());
      end
      shuffled("shuffled codes at the end", 2);

      $display("failures = %0d", failures);
      $display("vectors = %0d", vectors);
      $finish;
   end

endmodule

`default_nettype wire
