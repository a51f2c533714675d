// Real-number model of the second-order Boser-Wooley modulator, one decision and one integration a clock.
`timescale 1ns/1ps

module modulator_model (
  input  logic clk,    // rising edge starts phase 1: the comparator decides, then phase 2 integrates
  input  logic rst,    // high at a rising edge: both integrators reset
  input  logic test,   // high converts zero
  input  real  vin,    // differential input, V
  output logic dout,
  output real  x1,     // differential integrator outputs, V
  output real  x2
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam int  OTA_POINTS = 128;
  localparam int  FLICKER_SECTIONS = 16;

  // PARAMETERS
  // Ideal values, replaced by the file named by +params= (one "name value" pair a line). The OTA
  // transfer is a table of summing-node voltage against output voltage, both differential, which
  // carries finite gain, its change over the swing and the offset.
  real vref = 1.0;                 // differential reference
  real period = 488.28125e-9;
  real temperature = 27.0;         // C
  real cs1 = 1e-12, ci1 = 4e-12;   // each side
  real cs2 = 0.5e-12, cd2 = 0.25e-12, ci2 = 0.5e-12;
  real x1_limit = 10.0, x2_limit = 10.0;
  real tau1 = 0.0, tau2 = 0.0;     // closed-loop settling time constant in phase 2
  real slew1 = 1e12, slew2 = 1e12; // differential, V/s
  real kick1 = 0.0, kick2 = 0.0;   // first move against the step, as a share of it
  real settle_time1 = 230e-9, settle_time2 = 230e-9;
  real comparator_offset = 0.0;    // added to X2 before the decision
  real comparator_hysteresis = 0.0;
  real ota1_thermal = 0.0;         // rms of OTA1's sampled thermal noise at its input, V
  real ota1_flicker = 0.0;         // OTA1 flicker coefficient K in K/f, V^2
  real ota2_thermal = 0.0;
  real noise = 0.0;                // 1 turns on every noise source
  integer seed = 1;

  real ota1_output [OTA_POINTS], ota1_sum [OTA_POINTS];
  real ota2_output [OTA_POINTS], ota2_sum [OTA_POINTS];
  integer ota1_points = 0, ota2_points = 0;

  // STATE
  real    x1_state = 0.0, x2_state = 0.0;
  real    sum1 = 0.0, sum2 = 0.0;       // summing-node voltages at the end of the last phase 2
  real    flicker [FLICKER_SECTIONS];
  real    flicker_pole [FLICKER_SECTIONS], flicker_gain [FLICKER_SECTIONS];
  logic   decision = 1'b0;
  logic   held = 1'b1;                  // first cycle out of reset integrates with D low

  assign x1 = x1_state;
  assign x2 = x2_state;
  assign dout = decision;

  // OTA transfer: the summing-node voltage that holds output x, interpolated and held at the table's
  // ends. The table is sorted by output, so a bisection finds the segment.
  function automatic real summing_node(input integer which, input real x);
    integer low, high, middle, points;
    real x_low, x_high;
    points = which == 1 ? ota1_points : ota2_points;
    if (points == 0) return 0.0;
    low = 0;
    high = points - 1;
    if (x <= (which == 1 ? ota1_output[0] : ota2_output[0]))
      return which == 1 ? ota1_sum[0] : ota2_sum[0];
    if (x >= (which == 1 ? ota1_output[high] : ota2_output[high]))
      return which == 1 ? ota1_sum[high] : ota2_sum[high];
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (x < (which == 1 ? ota1_output[middle] : ota2_output[middle])) high = middle;
      else low = middle;
    end
    x_low = which == 1 ? ota1_output[low] : ota2_output[low];
    x_high = which == 1 ? ota1_output[high] : ota2_output[high];
    if (which == 1) return ota1_sum[low] + (ota1_sum[high] - ota1_sum[low]) * (x - x_low) / (x_high - x_low);
    return ota2_sum[low] + (ota2_sum[high] - ota2_sum[low]) * (x - x_low) / (x_high - x_low);
  endfunction

  function automatic real clip(input real x, input real limit);
    return x > limit ? limit : (x < -limit ? -limit : x);
  endfunction

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) * 1e-6;
  endfunction

  // The output is first kicked against the step through the capacitors, then slews at rate slew and
  // settles linearly with time constant tau, for one phase of length t.
  function automatic real settle(input real first, input real target, input real kick, input real tau,
                                 input real slew, input real t);
    real step, slewing, start;
    start = first - kick * (target - first);
    step = target - start;
    if (tau <= 0.0) return target;
    slewing = (step > 0 ? step : -step) / slew - tau;
    if (slewing <= 0.0) return target - step * $exp(-t / tau);
    if (slewing >= t) return start + (step > 0 ? slew * t : -slew * t);
    return target - (step > 0 ? 1.0 : -1.0) * slew * tau * $exp(-(t - slewing) / tau);
  endfunction

  // Charge on the summing node in phase 2: Ci (X - s) moves by the charge Cs (u - vdac) and the
  // sampling capacitors' share of s, where the OTA sets s = f(X) + noise. Solved by iteration.
  function automatic real integrate(input real x_start, input real s_start, input real charge_in,
                                    input real ratio_total, input real s_noise, input integer which);
    real x, s;
    integer i;
    x = x_start + charge_in;
    for (i = 0; i < 3; i++) begin
      s = summing_node(which, x) + s_noise;
      x = x_start - s_start + charge_in + (1.0 + ratio_total) * s;
    end
    return x;
  endfunction

  // A token that is not exactly one number stops the run.
  function automatic real number(input string token, input string path);
    real result;
    string tail;
    if ($sscanf(token, "%f%s", result, tail) != 1) begin
      $display("modulator_model: %s in %s is not a number", token, path);
      $fatal(1);
    end
    return result;
  endfunction

  // READ PARAMETERS
  initial begin : read_parameters
    string path, line, name, first, second, extra;
    integer file, found, k, read;
    if ($value$plusargs("params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) begin
        $display("modulator_model: cannot open %s", path);
        $fatal(1);
      end

      // One name and its value a line, or a name and two values for a point of an OTA table
      read = 0;
      while ($fgets(line, file)) begin
        found = $sscanf(line, "%s %s %s %s", name, first, second, extra);
        if (found <= 0) continue;
        if (name == "vref" && found == 2) vref = number(first, path);
        else if (name == "period" && found == 2) period = number(first, path);
        else if (name == "temperature" && found == 2) temperature = number(first, path);
        else if (name == "cs1" && found == 2) cs1 = number(first, path);
        else if (name == "ci1" && found == 2) ci1 = number(first, path);
        else if (name == "cs2" && found == 2) cs2 = number(first, path);
        else if (name == "cd2" && found == 2) cd2 = number(first, path);
        else if (name == "ci2" && found == 2) ci2 = number(first, path);
        else if (name == "x1_limit" && found == 2) x1_limit = number(first, path);
        else if (name == "x2_limit" && found == 2) x2_limit = number(first, path);
        else if (name == "tau1" && found == 2) tau1 = number(first, path);
        else if (name == "tau2" && found == 2) tau2 = number(first, path);
        else if (name == "slew1" && found == 2) slew1 = number(first, path);
        else if (name == "slew2" && found == 2) slew2 = number(first, path);
        else if (name == "kick1" && found == 2) kick1 = number(first, path);
        else if (name == "kick2" && found == 2) kick2 = number(first, path);
        else if (name == "settle_time1" && found == 2) settle_time1 = number(first, path);
        else if (name == "settle_time2" && found == 2) settle_time2 = number(first, path);
        else if (name == "comparator_offset" && found == 2) comparator_offset = number(first, path);
        else if (name == "comparator_hysteresis" && found == 2) comparator_hysteresis = number(first, path);
        else if (name == "ota1_thermal" && found == 2) ota1_thermal = number(first, path);
        else if (name == "ota1_flicker" && found == 2) ota1_flicker = number(first, path);
        else if (name == "ota2_thermal" && found == 2) ota2_thermal = number(first, path);
        else if (name == "noise" && found == 2) noise = number(first, path);
        else if (name == "seed" && found == 2) seed = $rtoi(number(first, path));
        else if ((name == "ota1_point" || name == "ota2_point") && found == 3) begin
          if (ota1_points == OTA_POINTS || ota2_points == OTA_POINTS) begin
            $display("modulator_model: more than %0d OTA points in %s", OTA_POINTS, path);
            $fatal(1);
          end
          if (name == "ota1_point") begin
            ota1_output[ota1_points] = number(first, path);
            ota1_sum[ota1_points] = number(second, path);
            ota1_points++;
          end else begin
            ota2_output[ota2_points] = number(first, path);
            ota2_sum[ota2_points] = number(second, path);
            ota2_points++;
          end
        end else begin
          $display("modulator_model: unknown parameter or garbled line in %s: %s", path, line);
          $fatal(1);
        end
        read++;
      end
      if (read == 0) begin
        $display("modulator_model: no parameter in %s", path);
        $fatal(1);
      end
      $fclose(file);
    end

    // Flicker noise as a sum of first-order sections with corners spread evenly in log frequency, 3
    // a decade from 1 Hz to 100 kHz: equal variances K ln(r) give K/f between the outer corners.
    for (k = 0; k < FLICKER_SECTIONS; k++) begin
      flicker[k] = 0.0;
      flicker_pole[k] = $exp(-2.0 * 3.141592653589793 * (10.0 ** (k / 3.0)) * period);
      flicker_gain[k] = $sqrt(ota1_flicker * $ln(10.0 ** (1.0 / 3.0)) * (1.0 - flicker_pole[k] ** 2));
    end
  end

  // LOOP
  always @(posedge clk) begin : cycle
    real u, sampled_noise1, sampled_noise2, ota1_noise, ota2_noise, v, x1_target, x2_target, x1_start, x2_start;
    integer k;

    if (rst) begin
      x1_state <= 0.0;
      x2_state <= 0.0;
      sum1 = summing_node(1, 0.0);
      sum2 = summing_node(2, 0.0);
      decision <= 1'b0;
      held <= 1'b1;
    end else begin
      // Phase 1: the comparator decides on X2 while integrator 1 samples the input on Cs1.
      if (held) v = -1.0;
      else v = (x2_state + comparator_offset + (decision ? comparator_hysteresis : -comparator_hysteresis) > 0.0)
               ? 1.0 : -1.0;
      decision <= held ? 1'b0 : (v > 0.0);
      held <= 1'b0;

      u = test ? 0.0 : vin;
      sampled_noise1 = 0.0;
      sampled_noise2 = 0.0;
      ota1_noise = 0.0;
      ota2_noise = 0.0;
      if (noise != 0.0) begin
        // kT/C of Cs1 and Cs2 over both phases and both sides, referred to each integrator's input
        sampled_noise1 = $sqrt(4.0 * BOLTZMANN * (temperature + 273.15) / cs1) * gaussian();
        sampled_noise2 = $sqrt(4.0 * BOLTZMANN * (temperature + 273.15) / cs2) * gaussian();
        ota1_noise = ota1_thermal * gaussian();
        for (k = 0; k < FLICKER_SECTIONS; k++) begin
          flicker[k] = flicker_pole[k] * flicker[k] + flicker_gain[k] * gaussian();
          ota1_noise += flicker[k];
        end
        ota2_noise = ota2_thermal * gaussian();
      end

      // Phase 2: both integrators move their charge, integrator 2 taking X1 as it stood in phase 1.
      x1_start = x1_state;
      x2_start = x2_state;
      x1_target = integrate(x1_start, sum1, cs1 / ci1 * (u + sampled_noise1 - v * vref), cs1 / ci1, ota1_noise, 1);
      x2_target = integrate(x2_start, sum2, cs2 / ci2 * (x1_start + sampled_noise2) - cd2 / ci2 * v * vref,
                            (cs2 + cd2) / ci2, ota2_noise, 2);
      x1_state <= clip(settle(x1_start, x1_target, kick1, tau1, slew1, settle_time1), x1_limit);
      x2_state <= clip(settle(x2_start, x2_target, kick2, tau2, slew2, settle_time2), x2_limit);
      sum1 = summing_node(1, x1_target) + ota1_noise;
      sum2 = summing_node(2, x2_target) + ota2_noise;
    end
  end

endmodule
