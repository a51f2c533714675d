// Self-checking bench of the screening counter fed by the model of the modulator.
`timescale 1ns/1ps

module ones_counter_tb;

  localparam real PERIOD_NS = 488.28125;  // 2.048 MHz
  localparam int  WORD_BITS = 13;
  localparam int  SETTLE_CYCLES = 16;      // after each change of the input level
  localparam int  LEVELS = 7;
  localparam int  EXPECTED_WORDS = 2 * LEVELS;
  localparam int  SCHEDULE_CYCLES = 45000; // the schedule below takes about 37500 cycles
  localparam int  LEVEL_TOLERANCE = 4;     // ones; see check_level
  localparam int  MAX_MESSAGES = 30;

  // DUT AND MODEL
  logic mclk = 1'b0, mrst = 1'b1, test = 1'b0, dout;
  real  vin = 0.0, x1, x2;
  logic counter_clk;
  logic rst_n, start = 1'b0, window_4096 = 1'b0;
  logic serial_out, serial_valid;

  assign counter_clk = ~mclk;

  modulator_model model (.clk(mclk), .rst(mrst), .test(test), .vin(vin), .dout(dout), .x1(x1), .x2(x2));

  ones_counter dut (.clk(counter_clk), .rst_n(rst_n), .start(start), .window_4096(window_4096),
                    .bit_in(dout), .serial_out(serial_out), .serial_valid(serial_valid));

  // REFERENCE
  typedef enum {REF_IDLE, REF_COUNT, REF_SHIFT} ref_state_t;

  ref_state_t ref_state = REF_IDLE;
  int  ref_window = 0;       // cycles of the running window
  int  ref_left = 0;         // edges left in the window
  int  ref_ones = 0;         // DOUT's ones over the window, counted by the bench
  int  shift_index = 0;      // bits of the word received
  int  word = 0;             // deserialised from serial_out
  real level = 0.0;          // the converted input of the running level
  int  failures = 0;
  int  messages = 0;
  int  words_checked = 0;
  int  windows_started = 0;
  int  windows_reset = 0;
  int  cycles = 0;

  task automatic fail(input string text);
    failures++;
    messages++;
    if (messages <= MAX_MESSAGES)
      $display("FAIL at cycle %0d (%0t): %s", cycles, $realtime, text);
    else if (messages == MAX_MESSAGES + 1)
      $display("further failures are counted but not printed");
  endtask

  function automatic int reversed(input int value);
    int k;
    reversed = 0;
    for (k = 0; k < WORD_BITS; k++) reversed |= ((value >> k) & 1) << (WORD_BITS - 1 - k);
  endfunction

  // The model's stream must carry its input: over a window of W cycles at input u, the ones are
  // W (1 + u) / 2 - 2 dX1/V, where dX1 is the change of integrator 1 over the window (Cs1/Ci1 = 1/4,
  // Vref = 1 V); with the ideal loop at these inputs they stay within 1 of W (1 + u) / 2. A stream
  // stuck at one level, or one that does not follow the input, fails here instead of passing unnoticed.
  task automatic check_level();
    real expected, error;
    expected = ref_window * (1.0 + level) / 2.0;
    error = ref_ones - expected;
    if (error > LEVEL_TOLERANCE || error < -LEVEL_TOLERANCE)
      fail($sformatf("the model gave %0d ones in %0d cycles at %.3f V, %.1f expected", ref_ones, ref_window,
                     level, expected));
  endtask

  // One edge of the counter clock, as the counter sees it: start, the window pin, DOUT and reset.
  task automatic step_reference(input logic bit_sampled);
    if (rst_n !== 1'b1) begin
      if (ref_state != REF_IDLE) windows_reset++;
      ref_state = REF_IDLE;
      return;
    end
    case (ref_state)
      REF_IDLE:
        if (start === 1'b1) begin
          ref_state = REF_COUNT;
          ref_window = window_4096 ? 4096 : 256;
          ref_left = ref_window;
          ref_ones = 0;
          windows_started++;
        end
      REF_COUNT: begin
        if (bit_sampled !== 1'b0 && bit_sampled !== 1'b1) fail("DOUT unknown inside the window");
        ref_ones += (bit_sampled === 1'b1);
        ref_left--;
        if (ref_left == 0) begin
          ref_state = REF_SHIFT;
          shift_index = 0;
          word = 0;
        end
      end
      REF_SHIFT: begin
        shift_index++;
        if (shift_index == WORD_BITS) ref_state = REF_IDLE;
      end
    endcase
  endtask

  // The outputs between edges against the reference; the word is taken bit by bit while it shifts.
  task automatic check_outputs();
    if (ref_state == REF_SHIFT) begin
      if (serial_valid !== 1'b1)
        fail($sformatf("serial_valid is %b at bit %0d of the word", serial_valid, shift_index));
      if (serial_out !== 1'b0 && serial_out !== 1'b1)
        fail($sformatf("serial_out is %b at bit %0d of the word", serial_out, shift_index));
      word = (word << 1) | (serial_out === 1'b1);
      if (shift_index == WORD_BITS - 1) begin
        words_checked++;
        if (word != ref_ones) begin
          if (reversed(word) == ref_ones)
            fail($sformatf("word %0d is the count %0d with its bit order reversed", word, ref_ones));
          else
            fail($sformatf("word %0d where the bench counted %0d ones in %0d cycles", word, ref_ones, ref_window));
        end
        check_level();
      end
    end else if (serial_valid !== 1'b0 || serial_out !== 1'b0) begin
      if (ref_state == REF_COUNT)
        fail($sformatf("outputs valid %b, out %b where the counter should be counting", serial_valid, serial_out));
      else
        fail($sformatf("outputs valid %b, out %b where the counter should be idle", serial_valid, serial_out));
    end
  endtask

  // One cycle of the counter clock from its falling edge, which is the model's rising edge (DOUT moves),
  // to the next: the counter's rising edge comes half a period in, and the outputs are checked a
  // quarter period after it. With pull_reset, rst_n falls a quarter period in, between the edges, and
  // the outputs must be low 1 ns later.
  task automatic tick(input bit pull_reset = 1'b0);
    logic bit_sampled;
    mclk = 1'b1;
    #(PERIOD_NS / 4);
    if (pull_reset) begin
      rst_n = 1'b0;
      #1;
      if (serial_valid !== 1'b0 || serial_out !== 1'b0)
        fail($sformatf("outputs valid %b, out %b 1 ns after reset fell", serial_valid, serial_out));
      #(PERIOD_NS / 4 - 1);
    end else begin
      #(PERIOD_NS / 4);
    end
    bit_sampled = dout;
    step_reference(bit_sampled);
    mclk = 1'b0;
    cycles++;
    #(PERIOD_NS / 4);
    check_outputs();
    #(PERIOD_NS / 4);
  endtask

  // Reset held over four edges, with start high at the second and the window pin moving, then released
  // at a falling edge of the counter clock with start low.
  task automatic hold_reset();
    int n;
    for (n = 0; n < 4; n++) begin
      start = (n == 1);
      window_4096 = n[0];
      tick();
    end
    start = 1'b0;
    rst_n = 1'b1;
  endtask

  // One window: gap idle cycles, start for one cycle with the window pin at long_window, then the pin
  // toggled every 16 cycles while the window runs and start pulsed at edges where the counter is busy,
  // the last two of them held over the end of the shift. With reset_at > 0, reset falls inside the
  // cycle of that edge and the window is abandoned.
  task automatic run_window(input bit long_window, input int gap, input int reset_at = 0);
    int w, n;
    w = long_window ? 4096 : 256;
    start = 1'b0;
    repeat (gap) tick();
    if (ref_state != REF_IDLE) $fatal(1, "bench schedule: a window begins while the reference is busy");
    window_4096 = long_window;
    start = 1'b1;
    tick();  // the start edge
    for (n = 1; n <= w + WORD_BITS; n++) begin
      window_4096 = long_window ^ n[4];
      start = (n == 1 || n == 2 || n == 37 || n == w - 1 || n == w || n == w + 1 || n == w + 7 ||
               n == w + WORD_BITS - 1 || n == w + WORD_BITS);
      if (n == reset_at) begin
        tick(1'b1);
        hold_reset();
        return;
      end
      tick();
    end
    start = 1'b0;
    window_4096 = ~long_window;
    if (ref_state != REF_IDLE) $fatal(1, "bench schedule: the reference is still busy after a window");
  endtask

  task automatic set_level(input real value, input logic test_value);
    vin = value;
    test = test_value;
    level = test_value ? 0.0 : value;
    $display("input %.3f V, test %b", value, test_value);
    repeat (SETTLE_CYCLES) tick();
  endtask

  // SCHEDULE
  real levels [LEVELS] = '{-0.9, -0.6, 0.0, 0.3, 0.495, 0.9, -0.6};
  logic tests [LEVELS] = '{1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1};

  initial begin : schedule
    int k;
    bit first_long;
    #(PERIOD_NS / 8);
    rst_n = 1'b0;
    repeat (3) tick();  // the model resets at these rising edges, the counter is held
    mrst = 1'b0;
    rst_n = 1'b1;

    for (k = 0; k < LEVELS; k++) begin
      set_level(levels[k], tests[k]);
      first_long = k[0];
      case (k)
        1: run_window(1'b0, 2, 100);                     // short window, reset while counting
        2: run_window(1'b1, 2, 4096 + 5);                // long window, reset while shifting
        4: run_window(1'b0, 2, 256 + 6);                 // short window, reset while shifting
        5: run_window(1'b1, 2, 2000);                    // long window, reset while counting
        default: ;
      endcase
      run_window(first_long, 3);
      run_window(~first_long, 0);  // begins at the first edge after the last bit of the word
    end
    repeat (4) tick();

    if (words_checked != EXPECTED_WORDS)
      fail($sformatf("%0d words checked where the schedule has %0d", words_checked, EXPECTED_WORDS));
    if (windows_reset != 4)
      fail($sformatf("%0d windows ended by reset where the schedule has 4", windows_reset));
    $display("%0d cycles, %0d windows started, %0d words checked, %0d windows ended by reset", cycles,
             windows_started, words_checked, windows_reset);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin : watchdog
    #(SCHEDULE_CYCLES * PERIOD_NS);
    $fatal(1, "the bench passed its length of %0d cycles", SCHEDULE_CYCLES);
  end

endmodule
