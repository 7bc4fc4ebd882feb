// snapquad model testbench

`timescale 1ps / 1fs

module tb_snapquad;

  `include "snapquad_params.svh"

  localparam int KNOT_VTUNE = 0;
  localparam int KNOT_FREQUENCY = 1;
  localparam int KNOT_SLOPE = 2;
  localparam int KNOT_AMP = 3;
  localparam int KNOT_LAG = 7;
  localparam int KNOT_H2_AMP = 11;
  localparam int KNOT_GROWTH = 13;
  localparam int LAG_STEP = 100;

  localparam real STEP_PS = 0.25;       // the model's own step; samples fall halfway between
  localparam int PERIODS = 24;
  localparam real FIRST_VTUNE = 0.5;
  localparam real VTUNE_STEP = 0.1;
  localparam int POINTS = 13;
  localparam real OFF_PS = 50.0;
  localparam real START_LEVEL = 0.9;    // share of the full swing that ends start-up
  localparam real FREQUENCY_TOLERANCE = 1.0e-4;
  localparam real AMPLITUDE_TOLERANCE = 2.0e-3;
  localparam real LAG_TOLERANCE_DEG = 0.05;

  logic en;
  real vtune;
  real out_ip, out_qp, out_in, out_qn, out_hp, out_hn;

  snapquad dut (
      .EN(en),
      .VTUNE(vtune),
      .OUT_IP(out_ip),
      .OUT_QP(out_qp),
      .OUT_IN(out_in),
      .OUT_QN(out_qn),
      .OUT_HP(out_hp),
      .OUT_HN(out_hn)
  );

  // Channels 0 to 3 are OUT_IP to OUT_QN, channel 4 is OUT_HP - OUT_HN
  real now_value[0:4];
  real last_value[0:4];
  real square_sum[0:4];
  real pending_rise[0:3];
  real lag_sum[0:3];
  int lag_count[0:3];
  real first_rise, last_rise;
  int rises;
  int checks;
  int failures;
  string label;

  // Sample every channel once and fail on an unknown value
  task automatic sample();
    int c;
    #(STEP_PS);
    for (c = 0; c < 5; c++) last_value[c] = now_value[c];
    now_value[0] = out_ip;
    now_value[1] = out_qp;
    now_value[2] = out_in;
    now_value[3] = out_qn;
    now_value[4] = out_hp - out_hn;
    for (c = 0; c < 5; c++)
      if (now_value[c] != now_value[c]) begin
        $display("FAIL: unknown output on channel %0d at %0.3f ps", c, $realtime);
        $fatal(1, "unknown model output");
      end
  endtask

  function automatic real magnitude(input real x);
    magnitude = x < 0.0 ? -x : x;
  endfunction

  // Time of a rising zero crossing within the last step
  function automatic real crossing(input int c);
    crossing = $realtime - STEP_PS * now_value[c] / (now_value[c] - last_value[c]);
  endfunction

  function automatic bit rising(input int c);
    rising = last_value[c] < 0.0 && now_value[c] >= 0.0;
  endfunction

  task automatic check(input string name, input real value, input real low, input real high);
    checks++;
    if (!(value >= low && value <= high)) begin
      failures++;
      $display("FAIL: %s_%s = %0.6f outside %0.6f to %0.6f", name, label, value, low, high);
    end
  endtask

  // Read a knot column, or the lag of channel c + 1 behind channel c at column LAG_STEP + c
  function automatic real knot_value(input int k, input int column);
    int c;
    c = column - LAG_STEP;
    if (column < LAG_STEP) knot_value = knot(k, column);
    else if (c < 3) knot_value = knot(k, KNOT_LAG + c + 1) - knot(k, KNOT_LAG + c);
    else knot_value = 360.0 + knot(k, KNOT_LAG) - knot(k, KNOT_LAG + 3);
  endfunction

  // Bracket a column between the knots around a tuning voltage
  task automatic bracket(input real v, input int column, output real low, output real high);
    int k;
    real a, b;
    k = 0;
    while (k < KNOTS - 2 && v >= knot(k + 1, KNOT_VTUNE)) k++;
    a = knot_value(k, column);
    b = knot_value(k + 1, column);
    if (v <= knot(0, KNOT_VTUNE)) b = a;
    if (v >= knot(KNOTS - 1, KNOT_VTUNE)) a = b;
    low = a < b ? a : b;
    high = a < b ? b : a;
  endtask

  // Time from the bias delay until the squared envelope reaches a share of full power
  function automatic real growth_ps(input real share, input real growth_per_ns);
    growth_ps = 1.0e3 * $ln((1.0 / SEED_POWER - 1.0) / (1.0 / share - 1.0)) / (2.0 * growth_per_ns);
  endfunction

  task automatic run_point(input real v);
    real t_enable, t_start, t_stop, period, frequency, amplitude, lag, worst_error;
    real low, high, slow_growth, fast_growth, span, frequency_low;
    real knot_distance;
    int c, k, near;

    label = $sformatf("%0dp%02d", int'($floor(v + 1.0e-6)), int'($floor(100.0 * v + 0.5)) % 100);

    // Hold EN low and check the outputs are quiet
    en = 1'b0;
    vtune = v;
    repeat (int'(OFF_PS / STEP_PS)) begin
      sample();
      for (c = 0; c < 5; c++)
        if (now_value[c] != 0.0) begin
          failures++;
          $display("FAIL: channel %0d is %g with EN low at %0.2f V", c, now_value[c], v);
        end
    end

    // Raise EN and time the start-up
    en = 1'b1;
    t_enable = $realtime;
    bracket(v, KNOT_GROWTH, slow_growth, fast_growth);
    bracket(v, KNOT_FREQUENCY, frequency_low, high);
    bracket(v, KNOT_AMP, low, high);
    t_stop = t_enable + BIAS_DELAY_PS + growth_ps(0.999, slow_growth) + 50.0;
    t_start = -1.0;
    while ($realtime < t_stop) begin
      sample();
      if (t_start < 0.0 && now_value[0] >= START_LEVEL * low) t_start = $realtime - t_enable;
    end
    check("t_start_ps", t_start,
          BIAS_DELAY_PS + growth_ps(START_LEVEL * START_LEVEL * low * low / (high * high),
                                    fast_growth) - 2.0 * STEP_PS,
          BIAS_DELAY_PS + growth_ps(START_LEVEL * START_LEVEL, slow_growth)
          + 1.0e3 / frequency_low + 2.0 * STEP_PS);

    // Measure PERIODS whole periods of OUT_IP from its next rising crossing
    for (c = 0; c < 5; c++) square_sum[c] = 0.0;
    for (c = 0; c < 4; c++) begin
      pending_rise[c] = -1.0;
      lag_sum[c] = 0.0;
      lag_count[c] = 0;
    end
    rises = 0;
    while (rises <= PERIODS) begin
      sample();
      if (rises > 0) for (c = 0; c < 5; c++) square_sum[c] += now_value[c] * now_value[c];
      for (c = 0; c < 4; c++)
        if (rising(c)) begin
          if (c == 0) begin
            if (rises == 0) first_rise = crossing(0);
            last_rise = crossing(0);
            rises++;
          end
          if (rises > 0 && rises <= PERIODS) begin
            if (pending_rise[(c + 3) % 4] >= 0.0) begin
              lag_sum[(c + 3) % 4] += crossing(c) - pending_rise[(c + 3) % 4];
              lag_count[(c + 3) % 4]++;
            end
            pending_rise[c] = crossing(c);
          end
        end
    end
    span = last_rise - first_rise;
    period = span / PERIODS;
    frequency = 1.0e3 / period;

    // Report and check against the knots around this point
    $display("vtune_v_%s = %0.6f", label, v);
    bracket(v, KNOT_FREQUENCY, low, high);
    near = -1;
    for (k = 0; k < KNOTS; k++) if (magnitude(v - knot(k, KNOT_VTUNE)) < 1.0e-3) near = k;
    $display("f_ghz_%s = %0.6f", label, frequency);
    check("f_ghz", frequency, low * (1.0 - FREQUENCY_TOLERANCE), high * (1.0 + FREQUENCY_TOLERANCE));
    if (near >= 0) begin
      knot_distance = magnitude(knot(near, KNOT_SLOPE)) * 1.0e-3 + FREQUENCY_TOLERANCE * high;
      check("f_knot_ghz", frequency, knot(near, KNOT_FREQUENCY) - knot_distance,
            knot(near, KNOT_FREQUENCY) + knot_distance);
    end
    for (c = 0; c < 4; c++) begin
      amplitude = $sqrt(2.0 * square_sum[c] * STEP_PS / span);
      bracket(v, KNOT_AMP + c, low, high);
      $display("amp_%0d_mv_%s = %0.6f", c, label, 1.0e3 * amplitude);
      check($sformatf("amp_%0d", c), amplitude, low * (1.0 - AMPLITUDE_TOLERANCE),
            high * (1.0 + AMPLITUDE_TOLERANCE));
    end
    worst_error = 0.0;
    for (c = 0; c < 4; c++) begin
      lag = 0.0;
      if (lag_count[c] > 0) lag = 360.0 * lag_sum[c] / lag_count[c] / period;
      else begin
        failures++;
        $display("FAIL: no lag measured after channel %0d at %0.2f V", c, v);
      end
      $display("lag_%0d_deg_%s = %0.6f", c, label, lag);
      if (magnitude(lag - 90.0) > worst_error) worst_error = magnitude(lag - 90.0);
      bracket(v, LAG_STEP + c, low, high);
      check($sformatf("lag_%0d_deg", c), lag, low - LAG_TOLERANCE_DEG, high + LAG_TOLERANCE_DEG);
    end
    $display("phase_err_deg_%s = %0.6f", label, worst_error);
    amplitude = $sqrt(2.0 * square_sum[4] * STEP_PS / span);
    bracket(v, KNOT_H2_AMP, low, high);
    $display("h2_amp_mv_%s = %0.6f", label, 1.0e3 * amplitude);
    check("h2_amp", amplitude, low * (1.0 - AMPLITUDE_TOLERANCE), high * (1.0 + AMPLITUDE_TOLERANCE));
    $display("t_start_ps_%s = %0.3f", label, t_start);
  endtask

  initial begin
    int n;
    checks = 0;
    failures = 0;
    en = 1'b0;
    vtune = FIRST_VTUNE;
    for (n = 0; n < 5; n++) now_value[n] = 0.0;

    // Step between the model's updates
    #(STEP_PS / 2.0);
    for (n = 0; n < POINTS; n++) run_point(FIRST_VTUNE + n * VTUNE_STEP);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures > 0) $fatal(1, "FAIL: %0d of %0d checks", failures, checks);
    $display("PASS");
    $finish;
  end

endmodule
