// qmod model testbench: one tone pair at one LO frequency

module qmod_tb;

  import plusargs::required;

  localparam real PI = 3.14159265358979323846;
  localparam int STEPS_PER_LO = 256;

  logic clk = 1'b0;
  real t, dt, f_lo, f_bb, amplitude, settle, record;
  real bb_i, bb_q, rf_out;
  real lo_cycles;
  longint steps, first, n;
  real wanted_re, wanted_im, image_re, image_im, lo_re, lo_im;
  real wanted, image, lo;

  qmod dut (.clk(clk), .t(t), .f_lo(f_lo), .dt(dt), .bb_i(bb_i), .bb_q(bb_q), .rf_out(rf_out));

  // Angle of frequency f at time t, reduced to one turn before scaling
  function automatic real angle(input real f, input real time_s);
    real turns;
    turns = f * time_s;
    return 2.0 * PI * (turns - $floor(turns));
  endfunction

  initial begin
    f_lo = required("f_lo");
    f_bb = required("f_bb");
    amplitude = required("amplitude");
    settle = required("settle");
    record = required("record");

    // The record must hold whole LO periods, so that every tone is one bin
    lo_cycles = f_lo * record;
    if (lo_cycles - $floor(lo_cycles + 0.5) > 1e-6 || $floor(lo_cycles + 0.5) - lo_cycles > 1e-6)
      $fatal(1, "qmod_tb: the record of %g s holds %f LO periods", record, lo_cycles);
    if (f_bb * record - $floor(f_bb * record + 0.5) > 1e-6 || $floor(f_bb * record + 0.5) - f_bb * record > 1e-6)
      $fatal(1, "qmod_tb: the record of %g s holds no whole baseband period", record);
    dt = 1.0 / (f_lo * STEPS_PER_LO);
    first = longint'($floor(settle / dt));
    steps = first + longint'($floor(lo_cycles + 0.5)) * STEPS_PER_LO;

    wanted_re = 0.0;
    wanted_im = 0.0;
    image_re = 0.0;
    image_im = 0.0;
    lo_re = 0.0;
    lo_im = 0.0;

    // Run I = cos and Q = sin through the model, one step a clock
    for (n = 0; n < steps; n++) begin
      t = n * dt;
      bb_i = amplitude * $cos(angle(f_bb, t + dt / 2.0));
      bb_q = amplitude * $sin(angle(f_bb, t + dt / 2.0));
      #1 clk = 1'b1;
      #1 clk = 1'b0;
      if (n >= first) begin
        wanted_re += rf_out * $cos(angle(f_lo + f_bb, t));
        wanted_im -= rf_out * $sin(angle(f_lo + f_bb, t));
        image_re += rf_out * $cos(angle(f_lo - f_bb, t));
        image_im -= rf_out * $sin(angle(f_lo - f_bb, t));
        lo_re += rf_out * $cos(angle(f_lo, t));
        lo_im -= rf_out * $sin(angle(f_lo, t));
      end
    end

    // Peak amplitudes of the three tones
    wanted = 2.0 * $sqrt(wanted_re ** 2 + wanted_im ** 2) / (steps - first);
    image = 2.0 * $sqrt(image_re ** 2 + image_im ** 2) / (steps - first);
    lo = 2.0 * $sqrt(lo_re ** 2 + lo_im ** 2) / (steps - first);
    if (!(wanted > 0.0))
      $fatal(1, "qmod_tb: no wanted sideband");
    $display("pout_dbm = %.4f", 10.0 * $log10(wanted ** 2 / 100.0 / 1e-3));
    $display("irr_db = %.4f", 20.0 * $log10(wanted / (image + 1e-300)));
    $display("lo_leakage_dbc = %.4f", 20.0 * $log10((lo + 1e-300) / wanted));
    $finish;
  end

endmodule
