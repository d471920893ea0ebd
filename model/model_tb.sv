// Testbench for clutchband_model that measures its corners, Q, 1 kHz gain, THD and frequency response.
`timescale 1ns/1ps

module model_tb;

  `include "clutchband_model_params.svh"

  localparam real PI = 3.141592653589793;
  localparam real CLOCK_NS = 1.0e9 / F_CLK_HZ;
  localparam int  LEAK_CLOCKS = 16;
  localparam real LEAK_HZ = F_CLK_HZ / LEAK_CLOCKS;
  localparam int  BIAS_CLOCKS_MAX = 1000;
  localparam int  RESET_CLOCKS = 6;
  localparam int  HIGH_PASS_STEPS = 2;
  localparam int  LOW_PASS_STEPS = 3;
  localparam int  STEP_SKIP_CLOCKS = 6;
  localparam real SMALL_INPUT_V = 0.01;     // 0.1 V at vmid
  localparam real GAIN_INPUT_V = 0.04;      // the transistor gain bench's tone
  localparam real FULL_SCALE_V = 0.8;       // 1.6 Vpp differential output
  localparam real GAIN_HZ = 1000.0;
  localparam int  GAIN_PERIODS = 5;
  localparam int  RECORD_PERIODS = 4;
  localparam int  CHAIN_SETTLE_PERIODS = 8;   // the start transient of the high-pass falls by e^-12
  localparam int  HARMONICS = 9;
  localparam int  INPUT = 0, MIDDLE = 1, OUTPUT = 2;

  // DUT
  real        vin, vmid, vout, sar_sample;
  logic       clk, pd, rst_hp, rst_lp, leak_connect, leak_clear, preset, bias_ok;
  logic [3:0] hp_sel, lp_sel;

  clutchband_model dut (
    .vin, .clk, .pd, .rst_hp, .rst_lp, .leak_connect, .leak_clear, .preset,
    .hp_sel, .lp_sel, .vmid, .vout, .sar_sample, .bias_ok
  );

  // STIMULUS
  // vin is a function of the edge count, so the tone is exact whatever the rounding of the delays.
  longint half_index = 0;
  longint tone_start = 64'h7fff_ffff_ffff_ffff;
  real    tone_volts = 0.0, tone_hertz = 0.0, tone_phase = 0.0, step_volts = 0.0;
  int     leak_clock = 0;
  bit     leak_on = 1'b0;
  real    in_sample, mid_sample, out_sample;

  function automatic real stimulus(input longint index);
    if (index < tone_start) return 0.0;
    return step_volts + tone_volts * $sin(2.0 * PI * tone_hertz * (index - tone_start) * CLOCK_NS * 0.5e-9
                                          + tone_phase);
  endfunction

  task automatic fail(input string message);
    $display("ERROR: %s", message);
    $fatal(1);
  endtask

  function automatic int clocks_of(input real periods, input real hertz);
    return $rtoi(periods * F_CLK_HZ / hertz + 0.5);
  endfunction

  // One clock, p1 then p2. vin moves 1 ns ahead of each edge and controls move with non-blocking
  // assignments at the rising edge, so the model always reads the values of the half period that
  // its edge ends. vout is read just before the falling edge, after a whole clock of settling.
  task automatic run_clock;
    #(CLOCK_NS / 2.0 - 1.0) begin
      out_sample = vout;
      vin = stimulus(half_index + 1);
    end
    #1.0 begin
      clk = 1'b0;
      half_index++;
      in_sample = vin;
      leak_clear <= leak_connect;
    end
    #(CLOCK_NS / 2.0 - 1.0) begin
      mid_sample = vmid;
      vin = stimulus(half_index + 1);
    end
    #1.0 begin
      clk = 1'b1;
      half_index++;
      leak_clock = (leak_clock + 1) % LEAK_CLOCKS;
      leak_connect <= leak_on && leak_clock == 0;
    end
  endtask

  // IDEAL SEQUENCER
  // Power-down, bias start-up, both resets, then RUN with the codes. One clock of preset at the
  // end takes out the slow settling to the leak equilibrium, which a tone fit would read as signal.
  task automatic wake(input logic [3:0] hp_code, input logic [3:0] lp_code, input bit leak_enable);
    int count;
    tone_start = 64'h7fff_ffff_ffff_ffff;
    step_volts = 0.0;
    tone_volts = 0.0;
    leak_on = 1'b0;
    pd <= 1'b1;
    rst_hp <= 1'b1;
    rst_lp <= 1'b1;
    preset <= 1'b0;
    hp_sel <= hp_code;
    lp_sel <= lp_code;
    repeat (2) run_clock();

    pd <= 1'b0;
    count = 0;
    while (!bias_ok && count < BIAS_CLOCKS_MAX) begin
      run_clock();
      count++;
    end
    if (!bias_ok) fail("bias_ok did not rise");
    repeat (RESET_CLOCKS) run_clock();

    rst_hp <= 1'b0;
    rst_lp <= 1'b0;
    leak_on = leak_enable;
    leak_clock = 0;
    repeat (LEAK_CLOCKS) run_clock();
    preset <= 1'b1;
    run_clock();
    preset <= 1'b0;
  endtask

  task automatic start_tone(input real volts, input real hertz, input real phase);
    tone_volts = volts;
    tone_hertz = hertz;
    tone_phase = phase;
    step_volts = 0.0;
    tone_start = half_index + 1;
  endtask

  // LEAST-SQUARES TONE FIT
  // A sine, a cosine and an offset of known frequency, one sample a clock, for the input at the
  // end of p1, vmid as integrator 1 samples it and vout.
  real fit_cycles;
  int  fit_count;
  real fit_gram [0:8];
  real fit_data [0:8];

  task automatic fit_clear(input real hertz);
    fit_cycles = hertz / F_CLK_HZ;
    fit_count = 0;
    for (int index = 0; index < 9; index++) begin
      fit_gram[index] = 0.0;
      fit_data[index] = 0.0;
    end
  endtask

  task automatic fit_add;
    real basis [0:2];
    real samples [0:2];
    basis[0] = $sin(2.0 * PI * fit_cycles * fit_count);
    basis[1] = $cos(2.0 * PI * fit_cycles * fit_count);
    basis[2] = 1.0;
    samples[INPUT] = in_sample;
    samples[MIDDLE] = mid_sample;
    samples[OUTPUT] = out_sample;
    for (int row = 0; row < 3; row++)
      for (int column = 0; column < 3; column++) begin
        fit_gram[3 * row + column] += basis[row] * basis[column];
        fit_data[3 * row + column] += samples[row] * basis[column];
      end
    fit_count++;
  endtask

  function automatic real determinant(input real m0, m1, m2, m3, m4, m5, m6, m7, m8);
    return m0 * (m4 * m8 - m5 * m7) - m1 * (m3 * m8 - m5 * m6) + m2 * (m3 * m7 - m4 * m6);
  endfunction

  // Amplitude of the tone in one channel, by Cramer's rule on the normal equations.
  function automatic real fit_amplitude(input int channel);
    real g [0:8];
    real b [0:2];
    real whole, sine, cosine;
    for (int index = 0; index < 9; index++) g[index] = fit_gram[index];
    for (int index = 0; index < 3; index++) b[index] = fit_data[3 * channel + index];
    whole = determinant(g[0], g[1], g[2], g[3], g[4], g[5], g[6], g[7], g[8]);
    sine = determinant(b[0], g[1], g[2], b[1], g[4], g[5], b[2], g[7], g[8]) / whole;
    cosine = determinant(g[0], b[0], g[2], g[3], b[1], g[5], g[6], b[2], g[8]) / whole;
    return $sqrt(sine * sine + cosine * cosine);
  endfunction

  task automatic measure_tone(input real hertz, input int settle_clocks, input int record_clocks);
    repeat (settle_clocks) run_clock();
    fit_clear(hertz);
    repeat (record_clocks) begin
      run_clock();
      fit_add();
    end
  endtask

  // CORNER SEARCH
  // Newton steps on y = ln(R^2 - 1) against x = ln f, with R the reference gain over the gain at
  // f, so that y = 0 at the -3 dB point. The first step takes the slope of the ideal response
  // (-2 for a first-order high-pass, 4 for a Butterworth low-pass) and later steps the secant,
  // unless the secant is far from the ideal slope.
  real search_x, search_y, search_slope;

  task automatic search_start(input real ideal_slope);
    search_slope = ideal_slope;
    search_x = 0.0;
    search_y = 0.0;
  endtask

  function automatic real search_next(input int step, input real hertz, input real ratio);
    real x, y, secant;
    x = $ln(hertz);
    y = $ln(ratio * ratio - 1.0);
    if (step > 0 && (x - search_x > 1e-9 || x - search_x < -1e-9)) begin
      secant = (y - search_y) / (x - search_x);
      if (secant / search_slope > 0.5 && secant / search_slope < 2.0) search_slope = secant;
    end
    search_x = x;
    search_y = y;
    return $exp(x - y / search_slope);
  endfunction

  // GAIN STAGE
  // The high-frequency gain is the stage's gain with the leak held off. The tone starts at the
  // phase, atan(f/f_hp), that leaves a first-order high-pass no transient, and each window is a
  // whole number of leak periods.
  real stage_gain;

  task automatic measure_stage_gain;
    wake(4'd8, 4'd8, 1'b0);
    start_tone(SMALL_INPUT_V, GAIN_HZ, 0.0);
    measure_tone(GAIN_HZ, clocks_of(1.0, GAIN_HZ), clocks_of(1.0, GAIN_HZ));
    stage_gain = fit_amplitude(MIDDLE) / fit_amplitude(INPUT);
  endtask

  task automatic measure_high_pass(input logic [3:0] code, output real corner);
    real hertz, ratio;
    int  period;
    corner = LEAK_HZ * $ln(1.0 + cl_over_cf(code)) / (2.0 * PI);
    if (!(corner > 0.0)) fail($sformatf("no leak capacitance at hp code %0d", code));
    search_start(-2.0);
    for (int step = 0; step < HIGH_PASS_STEPS; step++) begin
      hertz = corner;
      period = LEAK_CLOCKS * ((clocks_of(1.0, hertz) + LEAK_CLOCKS / 2) / LEAK_CLOCKS);
      wake(code, 4'd8, 1'b1);
      start_tone(SMALL_INPUT_V, hertz, $atan(hertz / corner));
      measure_tone(hertz, period, period);
      ratio = stage_gain * fit_amplitude(INPUT) / fit_amplitude(MIDDLE);
      if (!(ratio > 1.0)) fail($sformatf("no high-pass at hp code %0d, %g Hz", code, hertz));
      corner = search_next(step, hertz, ratio);
    end
  endtask

  // BIQUAD STEP RESPONSE
  // With the leak held off vmid stays where a step of vin puts it. The output's increments then
  // follow d[k] = p d[k-1] + q d[k-2], whose least-squares fit gives the poles, mapped to the
  // s-plane as ln(z) * f_clk for f0 and Q. The record spans about 14 envelope time constants.
  task automatic measure_step(input logic [3:0] code, output real q, output real pole_hz,
                              output real dc_gain);
    real out_before, mid_before, previous, increment, increment_1, increment_2;
    real s11, s12, s22, r1, r2, p, coefficient, discriminant, radius, angle;
    real sigma, sigma_1, sigma_2, omega;
    int  record;
    omega = $sqrt(a_over_b(code) * c_over_d(code));
    if (!(omega > 0.0)) fail($sformatf("no integrator branches at lp code %0d", code));
    record = $rtoi(20.0 / omega) + 2 * STEP_SKIP_CLOCKS;

    wake(4'd8, code, 1'b0);
    repeat (4) run_clock();
    out_before = vout;
    mid_before = vmid;
    step_volts = SMALL_INPUT_V;
    tone_volts = 0.0;
    tone_start = half_index + 1;

    s11 = 0.0;
    s12 = 0.0;
    s22 = 0.0;
    r1 = 0.0;
    r2 = 0.0;
    previous = out_before;
    increment_1 = 0.0;
    increment_2 = 0.0;
    for (int clock = 0; clock < record; clock++) begin
      run_clock();
      increment = out_sample - previous;
      previous = out_sample;
      if (clock >= STEP_SKIP_CLOCKS) begin
        s11 += increment_1 * increment_1;
        s12 += increment_1 * increment_2;
        s22 += increment_2 * increment_2;
        r1 += increment * increment_1;
        r2 += increment * increment_2;
      end
      increment_2 = increment_1;
      increment_1 = increment;
    end
    dc_gain = (out_sample - out_before) / (mid_sample - mid_before);

    p = (r1 * s22 - r2 * s12) / (s11 * s22 - s12 * s12);
    coefficient = (s11 * r2 - s12 * r1) / (s11 * s22 - s12 * s12);
    discriminant = p * p + 4.0 * coefficient;
    if (discriminant < 0.0) begin
      radius = $sqrt(-coefficient);
      angle = $acos(p / (2.0 * radius));
      sigma = $ln(radius);
      omega = $sqrt(sigma * sigma + angle * angle);
      q = omega / (-2.0 * sigma);
    end else begin
      sigma_1 = $ln(0.5 * (p + $sqrt(discriminant)));
      sigma_2 = $ln(0.5 * (p - $sqrt(discriminant)));
      omega = $sqrt(sigma_1 * sigma_2);
      q = omega / (-(sigma_1 + sigma_2));
    end
    pole_hz = omega * F_CLK_HZ / (2.0 * PI);
  endtask

  // BIQUAD CORNER
  // The search starts from the fitted pole frequency, and the reference is the DC gain of the
  // step response.
  task automatic measure_low_pass(input logic [3:0] code, input real dc_gain, input real pole_hz,
                                  input real q, output real corner);
    real hertz, ratio;
    int  ring;
    ring = $rtoi(14.0 * q * F_CLK_HZ / (PI * pole_hz));
    corner = pole_hz;
    search_start(4.0);
    for (int step = 0; step < LOW_PASS_STEPS; step++) begin
      hertz = corner;
      wake(4'd8, code, 1'b0);
      start_tone(SMALL_INPUT_V, hertz, 0.0);
      measure_tone(hertz, ring + clocks_of(1.0, hertz), clocks_of(RECORD_PERIODS, hertz));
      ratio = dc_gain * fit_amplitude(MIDDLE) / fit_amplitude(OUTPUT);
      if (!(ratio > 1.0)) fail($sformatf("no low-pass at lp code %0d, %g Hz", code, hertz));
      corner = search_next(step, hertz, ratio);
    end
  endtask

  // WHOLE CHAIN AT 1 KHZ
  // Five periods are exactly 1728 clocks, a whole number of leak periods too, so the harmonics
  // come from plain DFT sums of the per-clock output.
  real harmonic_sine [1:HARMONICS];
  real harmonic_cosine [1:HARMONICS];

  task automatic measure_chain(input real volts, input real f_hp, output real gain,
                               output real fundamental, output real distortion,
                               output real second, output real third);
    int  record;
    real argument, power;
    record = clocks_of(GAIN_PERIODS, GAIN_HZ);
    wake(4'd8, 4'd8, 1'b1);
    start_tone(volts, GAIN_HZ, $atan(GAIN_HZ / f_hp));
    repeat (clocks_of(CHAIN_SETTLE_PERIODS, GAIN_HZ)) run_clock();
    fit_clear(GAIN_HZ);
    for (int harmonic = 1; harmonic <= HARMONICS; harmonic++) begin
      harmonic_sine[harmonic] = 0.0;
      harmonic_cosine[harmonic] = 0.0;
    end
    for (int clock = 0; clock < record; clock++) begin
      run_clock();
      fit_add();
      for (int harmonic = 1; harmonic <= HARMONICS; harmonic++) begin
        argument = 2.0 * PI * harmonic * GAIN_HZ * clock / F_CLK_HZ;
        harmonic_sine[harmonic] += out_sample * $sin(argument);
        harmonic_cosine[harmonic] += out_sample * $cos(argument);
      end
    end
    gain = fit_amplitude(OUTPUT) / fit_amplitude(INPUT);
    fundamental = harmonic_sine[1] ** 2 + harmonic_cosine[1] ** 2;
    power = 0.0;
    for (int harmonic = 2; harmonic <= HARMONICS; harmonic++)
      power += harmonic_sine[harmonic] ** 2 + harmonic_cosine[harmonic] ** 2;
    distortion = 10.0 * $log10(power / fundamental);
    second = 10.0 * $log10((harmonic_sine[2] ** 2 + harmonic_cosine[2] ** 2) / fundamental);
    third = 10.0 * $log10((harmonic_sine[3] ** 2 + harmonic_cosine[3] ** 2) / fundamental);
    fundamental = 2.0 * $sqrt(fundamental) / record;
  endtask

  task automatic report(input string name, input real value);
    $display("%s = %.9g", name, value);
  endtask

  // FREQUENCY RESPONSE
  // Each high-pass point wakes afresh and starts its tone at the transient-free phase, as the
  // corner search does. The low-pass wakes once a code and steps its tone up the sweep with the
  // phase carried over, which leaves only the small transient of the change in response.
  // A point records an eighth of a period or 432 clocks, whichever is longer, and not a whole
  // period (69120 clocks at 5 Hz). The model has no noise, so this is enough: against whole
  // periods and 12 time constants of settling, the sweeps differ by less than 0.04 dB.
  localparam int  RESPONSE_POINTS = 25;
  localparam real HIGH_PASS_FIRST_HZ = 5.0;
  localparam real HIGH_PASS_LAST_HZ = 5000.0;
  localparam real LOW_PASS_FIRST_HZ = 100.0;
  localparam real LOW_PASS_LAST_HZ = 60000.0;
  localparam real RESPONSE_RECORD_PERIODS = 0.125;
  localparam int  RESPONSE_RECORD_CLOCKS = 432;
  localparam real HIGH_PASS_SETTLE_TAUS = 4.0;     // or half a period, whichever is shorter
  localparam real LOW_PASS_SETTLE_TAUS = 7.0;      // envelope time constants, after the first point
  localparam real LOW_PASS_START_TAUS = 14.0;

  function automatic real sweep_hertz(input real first, input real last, input int point);
    return first * (last / first) ** (real'(point) / (RESPONSE_POINTS - 1));
  endfunction

  function automatic int leak_periods_of(input real clocks);
    return LEAK_CLOCKS * ($rtoi(clocks / LEAK_CLOCKS) + 1);
  endfunction

  function automatic int response_record(input real hertz);
    real clocks;
    clocks = RESPONSE_RECORD_PERIODS * F_CLK_HZ / hertz;
    return leak_periods_of(clocks > RESPONSE_RECORD_CLOCKS ? clocks : RESPONSE_RECORD_CLOCKS);
  endfunction

  // New frequency at the phase that the present tone would have at the next half period.
  task automatic retune(input real hertz);
    real phase;
    phase = 2.0 * PI * tone_hertz * (half_index + 1 - tone_start) * CLOCK_NS * 0.5e-9 + tone_phase;
    start_tone(tone_volts, hertz, phase - 2.0 * PI * $floor(phase / (2.0 * PI)));
  endtask

  task automatic sweep_high_pass(input logic [3:0] code);
    real corner, tau_clocks, hertz, settle_clocks;
    corner = LEAK_HZ * $ln(1.0 + cl_over_cf(code)) / (2.0 * PI);
    if (!(corner > 0.0)) fail($sformatf("no leak capacitance at hp code %0d", code));
    tau_clocks = F_CLK_HZ / (2.0 * PI * corner);
    for (int point = 0; point < RESPONSE_POINTS; point++) begin
      hertz = sweep_hertz(HIGH_PASS_FIRST_HZ, HIGH_PASS_LAST_HZ, point);
      settle_clocks = HIGH_PASS_SETTLE_TAUS * tau_clocks;
      if (settle_clocks > 0.5 * F_CLK_HZ / hertz) settle_clocks = 0.5 * F_CLK_HZ / hertz;
      wake(code, 4'd8, 1'b1);
      start_tone(SMALL_INPUT_V, hertz, $atan(hertz / corner));
      measure_tone(hertz, leak_periods_of(settle_clocks), response_record(hertz));
      $display("response hp %0d %.6g %.6g", code, hertz,
               20.0 * $log10(fit_amplitude(MIDDLE) / (stage_gain * fit_amplitude(INPUT))));
    end
  endtask

  task automatic sweep_low_pass(input logic [3:0] code);
    real q, pole_hz, dc_gain, envelope_clocks, hertz;
    measure_step(code, q, pole_hz, dc_gain);
    envelope_clocks = q * F_CLK_HZ / (PI * pole_hz);
    wake(4'd8, code, 1'b0);
    for (int point = 0; point < RESPONSE_POINTS; point++) begin
      hertz = sweep_hertz(LOW_PASS_FIRST_HZ, LOW_PASS_LAST_HZ, point);
      if (point == 0) begin
        start_tone(SMALL_INPUT_V, hertz, 0.0);
        measure_tone(hertz, $rtoi(LOW_PASS_START_TAUS * envelope_clocks), response_record(hertz));
      end else begin
        retune(hertz);
        measure_tone(hertz, $rtoi(LOW_PASS_SETTLE_TAUS * envelope_clocks), response_record(hertz));
      end
      $display("response lp %0d %.6g %.6g", code, hertz,
               20.0 * $log10(fit_amplitude(OUTPUT) / (dc_gain * fit_amplitude(MIDDLE))));
    end
  endtask

  // MAIN
  // +figures=gain gives gain_1k_db alone, rows adds the code-8 figures and THD, all adds codes
  // 1, 4 and 15 and Q at every lp code. response prints the two sweeps at codes 1, 4, 8 and 15.
  string figures;
  logic [3:0] hp_codes [0:3] = '{4'd8, 4'd1, 4'd4, 4'd15};
  logic [3:0] response_codes [0:3] = '{4'd1, 4'd4, 4'd8, 4'd15};

  initial begin
    real corner, f_hp, q, pole_hz, dc_gain, gain, amplitude, thd, hd2, hd3;
    real chain_gain;
    clk = 1'b1;
    vin = 0.0;
    pd = 1'b1;
    rst_hp = 1'b1;
    rst_lp = 1'b1;
    leak_connect = 1'b0;
    leak_clear = 1'b0;
    preset = 1'b0;
    hp_sel = 4'd8;
    lp_sel = 4'd8;
    if (!$value$plusargs("figures=%s", figures)) figures = "rows";
    if (figures != "gain" && figures != "rows" && figures != "all" && figures != "response")
      fail($sformatf("unknown figure set %s", figures));

    if (figures == "response") begin
      measure_stage_gain();
      report("stage_gain_db", 20.0 * $log10(stage_gain));
      foreach (response_codes[index]) sweep_high_pass(response_codes[index]);
      foreach (response_codes[index]) sweep_low_pass(response_codes[index]);
      $display("model_tb done");
      $finish;
    end

    f_hp = LEAK_HZ * $ln(1.0 + cl_over_cf(4'd8)) / (2.0 * PI);
    if (figures != "gain") begin
      measure_stage_gain();
      report("stage_gain_db", 20.0 * $log10(stage_gain));
      for (int index = 0; index < (figures == "all" ? 4 : 1); index++) begin
        measure_high_pass(hp_codes[index], corner);
        if (hp_codes[index] == 4'd8) begin
          f_hp = corner;
          report("f_hp_hz", corner);
        end else report($sformatf("f_hp_hz_code%0d", hp_codes[index]), corner);
      end

      for (int code = 1; code <= 15; code++)
        if (figures == "all" || code == 8) begin
          measure_step(code[3:0], q, pole_hz, dc_gain);
          report($sformatf("q_code%0d", code), q);
          if (code == 8) begin
            report("f0_pole_hz_code8", pole_hz);
            report("lp_dc_gain_code8", dc_gain);
          end
          if (code == 1 || code == 4 || code == 8 || code == 15) begin
            measure_low_pass(code[3:0], dc_gain, pole_hz, q, corner);
            if (code == 8) report("f_lp_hz", corner);
            else report($sformatf("f_lp_hz_code%0d", code), corner);
          end
        end
    end

    measure_chain(GAIN_INPUT_V, f_hp, chain_gain, amplitude, thd, hd2, hd3);
    report("gain_1k_db", 20.0 * $log10(chain_gain));
    if (figures != "gain") begin
      measure_chain(FULL_SCALE_V / chain_gain, f_hp, gain, amplitude, thd, hd2, hd3);
      report("thd_db", thd);
      report("hd2_db", hd2);
      report("hd3_db", hd3);
      report("thd_output_vpp", 2.0 * amplitude);
    end
    $display("model_tb done");
    $finish;
  end

endmodule
