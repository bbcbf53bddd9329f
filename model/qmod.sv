// qmod real-number model

module qmod
  import plusargs::required;
(
  input  logic clk,
  input  real  t,
  input  real  f_lo,
  input  real  dt,
  input  real  bb_i,
  input  real  bb_q,
  output real  rf_out
);

  localparam real PI = 3.14159265358979323846;

  // Pulse edges: nominal rise, gap before the next pulse, and each edge's error
  real lo_rise, gap;
  real rise_error [4];
  real fall_error [4];

  // Quads: gain and delay from the pulses to the summing node
  real quad_i_gain, quad_i_delay, quad_q_gain, quad_q_delay;

  // Offsets at the baseband pins, and the LO picked up by the driver
  real offset_i, offset_q, pickup_amplitude, pickup_phase;

  // Driver and balun: gain, and the tank's centre and quality factor
  real driver_gain, tank_f0, tank_q;

  real x1, x2, y1, y2;

  initial begin
    lo_rise = required("lo_rise");
    gap = required("gap");
    rise_error[0] = required("rise_error0");
    rise_error[1] = required("rise_error1");
    rise_error[2] = required("rise_error2");
    rise_error[3] = required("rise_error3");
    fall_error[0] = required("fall_error0");
    fall_error[1] = required("fall_error1");
    fall_error[2] = required("fall_error2");
    fall_error[3] = required("fall_error3");
    quad_i_gain = required("quad_i_gain");
    quad_i_delay = required("quad_i_delay");
    quad_q_gain = required("quad_q_gain");
    quad_q_delay = required("quad_q_delay");
    offset_i = required("offset_i");
    offset_q = required("offset_q");
    pickup_amplitude = required("pickup_amplitude");
    pickup_phase = required("pickup_phase");
    driver_gain = required("driver_gain");
    tank_f0 = required("tank_f0");
    tank_q = required("tank_q");
    x1 = 0.0;
    x2 = 0.0;
    y1 = 0.0;
    y2 = 0.0;
    rf_out = 0.0;
  end

  // Time that pulse k has been high from 0 to t. Pulse k rises a quarter
  // period after pulse k-1 and falls the gap before pulse k+1 rises.
  function automatic real high_time(input int k, input real t);
    real period, rise, width, cycles, into;
    period = 1.0 / f_lo;
    rise = lo_rise + k * period / 4.0 + rise_error[k];
    width = period / 4.0 - gap + fall_error[k] - rise_error[k];
    cycles = $floor((t - rise) / period);
    into = t - rise - cycles * period;
    return cycles * width + (into < 0.0 ? 0.0 : into > width ? width : into);
  endfunction

  // Share of the step from t to t + dt during which pulse k is high
  function automatic real pulse(input int k, input real t);
    return (high_time(k, t + dt) - high_time(k, t)) / dt;
  endfunction

  // Bandpass of unit peak gain at tank_f0, bilinear with the centre prewarped
  function automatic real tank(input real x);
    real w0, k, norm, b0, a1, a2, y;
    if (tank_q <= 0.0) return x;
    w0 = 2.0 * PI * tank_f0;
    k = w0 / $tan(w0 * dt / 2.0);
    norm = k * k + k * w0 / tank_q + w0 * w0;
    b0 = k * w0 / tank_q / norm;
    a1 = 2.0 * (w0 * w0 - k * k) / norm;
    a2 = (k * k - k * w0 / tank_q + w0 * w0) / norm;
    y = b0 * (x - x2) - a1 * y1 - a2 * y2;
    x2 = x1;
    x1 = x;
    y2 = y1;
    y1 = y;
    return y;
  endfunction

  // Summing node over the step from t: I on p0 less p180, Q on p270 less
  // p90, plus the pickup
  always @(posedge clk) begin
    real mix_i, mix_q, pickup, sum;
    mix_i = pulse(0, t - quad_i_delay) - pulse(2, t - quad_i_delay);
    mix_q = pulse(3, t - quad_q_delay) - pulse(1, t - quad_q_delay);
    pickup = pickup_amplitude * $cos(2.0 * PI * f_lo * (t + dt / 2.0) + pickup_phase);
    sum = quad_i_gain * (bb_i + offset_i) * mix_i + quad_q_gain * (bb_q + offset_q) * mix_q + pickup;
    rf_out <= driver_gain * tank(sum);
  end

endmodule
