// snapquad LO model

`timescale 1ps / 1fs

module snapquad (
    input  logic EN,
    input  real  VTUNE,
    output real  OUT_IP,
    output real  OUT_QP,
    output real  OUT_IN,
    output real  OUT_QN,
    output real  OUT_HP,
    output real  OUT_HN
);

  `include "snapquad_params.svh"

  // Knot table columns, in the order that model/fit.py writes them
  localparam int KNOT_VTUNE = 0;
  localparam int KNOT_FREQUENCY = 1;
  localparam int KNOT_SLOPE = 2;
  localparam int KNOT_AMP = 3;       // four columns, OUT_IP to OUT_QN
  localparam int KNOT_LAG = 7;       // four columns, OUT_IP to OUT_QN
  localparam int KNOT_H2_AMP = 11;
  localparam int KNOT_H2_LAG = 12;
  localparam int KNOT_GROWTH = 13;

  localparam real STEP_PS = 0.25;
  localparam real TWO_PI = 6.283185307179586;

  real phase;          // cycles of the 80 GHz output, kept in [0, 1)
  real power;          // squared envelope, a share of the full swing
  real enabled_ps;     // time since EN rose
  real frequency_ghz;

  // Find the knot interval that holds a tuning voltage
  function automatic int segment(input real vtune);
    int k;
    segment = 0;
    for (k = 1; k < KNOTS - 1; k++)
      if (vtune >= knot(k, KNOT_VTUNE)) segment = k;
  endfunction

  // Clamp to the fitted tuning range
  function automatic real clamped(input real vtune);
    if (vtune < knot(0, KNOT_VTUNE)) clamped = knot(0, KNOT_VTUNE);
    else if (vtune > knot(KNOTS - 1, KNOT_VTUNE)) clamped = knot(KNOTS - 1, KNOT_VTUNE);
    else clamped = vtune;
  endfunction

  // Evaluate the monotone cubic Hermite curve of frequency
  function automatic real tuned_frequency_ghz(input real vtune);
    int k;
    real v, width, s, h00, h10, h01, h11;
    v = clamped(vtune);
    k = segment(v);
    width = knot(k + 1, KNOT_VTUNE) - knot(k, KNOT_VTUNE);
    s = (v - knot(k, KNOT_VTUNE)) / width;
    h00 = (1.0 + 2.0 * s) * (1.0 - s) * (1.0 - s);
    h10 = s * (1.0 - s) * (1.0 - s);
    h01 = s * s * (3.0 - 2.0 * s);
    h11 = s * s * (s - 1.0);
    tuned_frequency_ghz = h00 * knot(k, KNOT_FREQUENCY) + h10 * width * knot(k, KNOT_SLOPE)
        + h01 * knot(k + 1, KNOT_FREQUENCY) + h11 * width * knot(k + 1, KNOT_SLOPE);
  endfunction

  // Interpolate any other column linearly
  function automatic real tuned(input real vtune, input int column);
    int k;
    real v, s;
    v = clamped(vtune);
    k = segment(v);
    s = (v - knot(k, KNOT_VTUNE)) / (knot(k + 1, KNOT_VTUNE) - knot(k, KNOT_VTUNE));
    tuned = (1.0 - s) * knot(k, column) + s * knot(k + 1, column);
  endfunction

  function automatic real wave(input real cycles);
    wave = $cos(TWO_PI * cycles);
  endfunction

  // An unknown EN gives NaN on every output, so that a testbench sees it
  function automatic real not_a_number();
    not_a_number = $bitstoreal(64'h7FF8_0000_0000_0000);
  endfunction

  // Tuned figures, held until VTUNE moves
  real tuned_vtune;
  bit tuned_valid;
  real amplitude[0:3];
  real lag_cycles[0:3];
  real h2_amplitude, h2_lag_cycles, growth_per_ps;

  always begin
    real grow, swing;
    int c;

    #(STEP_PS);
    if (!tuned_valid || VTUNE != tuned_vtune) begin
      tuned_valid = 1'b1;
      tuned_vtune = VTUNE;
      frequency_ghz = tuned_frequency_ghz(VTUNE);
      for (c = 0; c < 4; c++) begin
        amplitude[c] = tuned(VTUNE, KNOT_AMP + c);
        lag_cycles[c] = tuned(VTUNE, KNOT_LAG + c) / 360.0;
      end
      h2_amplitude = tuned(VTUNE, KNOT_H2_AMP);
      h2_lag_cycles = tuned(VTUNE, KNOT_H2_LAG) / 360.0;
      growth_per_ps = 1.0e-3 * tuned(VTUNE, KNOT_GROWTH);
    end

    // Advance the envelope: bias delay, then logistic growth of the squared swing
    if (EN === 1'b1) begin
      enabled_ps = enabled_ps + STEP_PS;
      phase = phase + frequency_ghz * 1.0e-3 * STEP_PS;
      phase = phase - $floor(phase);
      if (enabled_ps >= BIAS_DELAY_PS) begin
        if (power == 0.0) power = SEED_POWER;
        grow = $exp(2.0 * growth_per_ps * STEP_PS);
        power = power * grow / (1.0 + power * (grow - 1.0));
      end
    end else begin
      enabled_ps = 0.0;
      phase = 0.0;
      power = 0.0;
    end

    // Drive the outputs
    if (EN === 1'b1 || EN === 1'b0) begin
      swing = $sqrt(power);
      OUT_IP = swing * amplitude[0] * wave(phase - lag_cycles[0]);
      OUT_QP = swing * amplitude[1] * wave(phase - lag_cycles[1]);
      OUT_IN = swing * amplitude[2] * wave(phase - lag_cycles[2]);
      OUT_QN = swing * amplitude[3] * wave(phase - lag_cycles[3]);
      OUT_HP = 0.5 * power * h2_amplitude * wave(2.0 * phase - h2_lag_cycles);
      OUT_HN = -OUT_HP;
    end else begin
      OUT_IP = not_a_number();
      OUT_QP = not_a_number();
      OUT_IN = not_a_number();
      OUT_QN = not_a_number();
      OUT_HP = not_a_number();
      OUT_HN = not_a_number();
    end
  end

endmodule
