// Reset test of the screening counter: every output known once reset is low.
`timescale 1ns/1ps

module ones_counter_reset_tb;

  localparam real HALF_NS = 244.140625;  // half a period at 2.048 MHz

  logic clk = 1'b0, rst_n, start, window_4096, bit_in;
  logic serial_out, serial_valid;
  int   unknown_outputs = 0, samples = 0, reported = 0;

  ones_counter dut (.clk(clk), .rst_n(rst_n), .start(start), .window_4096(window_4096), .bit_in(bit_in),
                    .serial_out(serial_out), .serial_valid(serial_valid));

  task automatic sample(input string when);
    samples++;
    if (serial_out !== 1'b0 && serial_out !== 1'b1) begin
      unknown_outputs++;
      if (++reported <= 20) $display("UNKNOWN serial_out = %b %s (%0t)", serial_out, when, $realtime);
    end
    if (serial_valid !== 1'b0 && serial_valid !== 1'b1) begin
      unknown_outputs++;
      if (++reported <= 20) $display("UNKNOWN serial_valid = %b %s (%0t)", serial_valid, when, $realtime);
    end
  endtask

  // Clock cycles from low to low, with a sample after each falling and each rising edge.
  task automatic cycles(input int count, input string when);
    repeat (count) begin
      #(HALF_NS / 2) sample(when);
      #(HALF_NS / 2) clk = 1'b1;
      #(HALF_NS / 2) sample(when);
      #(HALF_NS / 2) clk = 1'b0;
    end
  endtask

  // Known, fixed bits for the bit input while a window is counted.
  task automatic count_cycles(input int count, input string when);
    int n;
    for (n = 0; n < count; n++) begin
      bit_in = (n % 3) != 0;
      cycles(1, when);
    end
  endtask

  // Reset pulled a third of the way into a low clock phase, the inputs unknown while it is low, then
  // released with the clock low and start low.
  task automatic pull_reset(input string where);
    #(HALF_NS / 3) rst_n = 1'b0;
    start = 1'bx;
    window_4096 = 1'bx;
    bit_in = 1'bx;
    #1 sample({"1 ns after reset fell ", where});
    #(HALF_NS / 3 - 1) sample({"reset ", where, ", clock low"});
    #(HALF_NS / 3) clk = 1'b1;
    #(HALF_NS / 2) sample({"reset ", where, ", clock high"});
    #(HALF_NS / 2) clk = 1'b0;
    cycles(3, {"reset ", where, ", inputs unknown"});
    start = 1'b0;
    #(HALF_NS / 2) rst_n = 1'b1;
    cycles(3, {"after release from reset ", where});
  endtask

  initial begin
    // POWER-UP: every input unknown, reset falls from unknown to low with the clock stopped.
    #1 rst_n = 1'b0;
    #1 sample("1 ns after power-up reset, clock stopped, inputs unknown");
    #(HALF_NS) sample("during power-up reset, clock stopped, inputs unknown");
    cycles(3, "during reset, clock running, inputs unknown");
    clk = 1'bx;
    #(HALF_NS) sample("during reset, clock unknown, inputs unknown");
    clk = 1'b1;
    #(HALF_NS) sample("during reset, clock high after unknown, inputs unknown");
    clk = 1'b0;
    start = 1'b1;
    window_4096 = 1'b1;
    bit_in = 1'b1;
    cycles(2, "during reset, start, window and bit high");
    start = 1'b0;
    window_4096 = 1'b0;
    bit_in = 1'b0;
    cycles(2, "during reset, inputs low");
    start = 1'bx;
    window_4096 = 1'bz;
    bit_in = 1'bx;
    cycles(2, "during reset, inputs unknown or floating");

    // RELEASE while the clock is low, idle with start low and the other inputs unknown.
    start = 1'b0;
    #(HALF_NS / 2) rst_n = 1'b1;
    cycles(4, "after release, idle, window pin and bit input unknown");
    window_4096 = 1'b1;
    bit_in = 1'b1;
    cycles(2, "after release, idle, inputs known");

    // RESET IN A WINDOW: a short window, reset pulled between edges, inputs then unknown.
    window_4096 = 1'b0;
    start = 1'b1;
    cycles(1, "at the start of a window");
    start = 1'b0;
    count_cycles(100, "while counting");
    pull_reset("in a window");

    // RESET IN A SHIFT: a short window counted to the end and reset pulled in the fifth bit of its word.
    window_4096 = 1'b0;
    start = 1'b1;
    cycles(1, "at the start of a window");
    start = 1'b0;
    count_cycles(256 + 4, "counting and shifting");
    pull_reset("in a shift");

    // A WHOLE WINDOW after reset: counted and shifted out with known inputs.
    window_4096 = 1'b0;
    start = 1'b1;
    cycles(1, "at the start of a window");
    start = 1'b0;
    count_cycles(256 + 13 + 4, "counting, shifting and idle after reset");

    $display("%0d samples of two outputs", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin : watchdog
    #(2000 * 2 * HALF_NS);
    $fatal(1, "the reset test passed its length of 2000 cycles");
  end

endmodule
