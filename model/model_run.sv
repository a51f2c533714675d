// Drives the model from reset with a DC level and a sine, and writes its bit stream and peaks.
`timescale 1ns/1ps

module model_run;

  logic clk = 1'b0, rst = 1'b1, test = 1'b0, dout;
  real  vin = 0.0, x1, x2;
  real  dc = 0.0, amplitude = 0.0, frequency = 0.0, period_ns = 488.28125;
  real  x1_peak = 0.0, x2_peak = 0.0;
  integer cycles = 128, file, n;
  string path = "bits.txt";

  modulator_model dut (.clk(clk), .rst(rst), .test(test), .vin(vin), .dout(dout), .x1(x1), .x2(x2));

  initial begin
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("dc=%f", dc));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("frequency=%f", frequency));
    void'($value$plusargs("test=%d", test));
    void'($value$plusargs("bits=%s", path));
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_run: cannot open %s", path);

    // RESET
    repeat (3) begin
      #(period_ns / 2) clk = 1'b1;
      #(period_ns / 2) clk = 1'b0;
    end
    rst = 1'b0;

    // The first edge out of reset integrates with D low; each later edge makes one counted decision.
    for (n = -1; n < cycles; n++) begin
      vin = dc + amplitude * $sin(2.0 * 3.141592653589793 * frequency * (n + 1) * period_ns * 1e-9);
      #(period_ns / 2) clk = 1'b1;
      #(period_ns / 2) clk = 1'b0;
      if (n >= 0) $fwrite(file, "%0d\n", dout);
      if ((x1 > 0 ? x1 : -x1) > x1_peak) x1_peak = x1 > 0 ? x1 : -x1;
      if ((x2 > 0 ? x2 : -x2) > x2_peak) x2_peak = x2 > 0 ? x2 : -x2;
    end
    $fclose(file);
    $display("x1_peak_v = %.6f", x1_peak);
    $display("x2_peak_v = %.6f", x2_peak);
    $finish;
  end

endmodule
