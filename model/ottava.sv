// Real-number model of the ottava loop

`timescale 1ns / 1fs

module ottava_model;

  localparam real PI = 3.14159265358979;

  // timing
  real period = 40.0;
  real clk_delay = 5.0;
  real clk_high = 20.0;
  real decide = 1.0;
  real dac_delay = 1.0;

  // summing network and LO
  real lo_amp = 0.5;
  real lo_weight = 0.891;
  real rf_weight = 0.109;
  real cubic = 0.0;

  // comparators A (RF plus LO) and B (RF minus LO)
  real rise_a = 1.0, fall_a = 1.0, post_a = 0.0;
  real rise_b = 1.0, fall_b = 1.0, post_b = 0.0;
  integer chop = 1;

  // mixer bridges, DAC units and integrator
  real i_mix = 314.0;
  real unit0 = 4.0, unit1 = 4.0, unit2 = 4.0;
  real c_diff = 1.6;
  real ota_gain = 1000.0;
  real cvg_ratio = 0.625;

  // quantizer
  real thr0 = -0.133, thr1 = 0.0, thr2 = 0.133;

  // noise, in band over band_hz
  real band_hz = 125.0e3;
  real cmp_noise = 0.0;
  real bridge_noise = 0.0;
  real ota_noise = 0.0;

  // stimulus and record
  real amplitude = 0.0;
  real tone_hz = 0.0;
  real tone_phase = 0.0;
  integer codes = 1024;
  integer settle = 64;
  integer seed = 1;
  reg [1023:0] record;

  // state
  real x = 0.0;
  real t_last = 0.0;
  real i_bridges = 0.0;
  real i_dac = 0.0;
  real i_noise = 0.0;
  real charge_gain = 1.0;
  real noise_scale = 1.0;
  real omega = 0.0;
  reg a_high = 1'b0;
  reg b_high = 1'b1;
  reg a_out = 1'b0;
  reg b_out = 1'b1;
  reg clk = 1'b0;
  reg rst_n = 1'b1;
  reg [2:0] q = 3'b011;
  reg [2:0] sel_late = 3'b000;
  wire [2:0] sel;
  wire clk_b = ~clk;
  integer count_written = 0;
  integer record_file;
  integer rng_cmp, rng_bridge, rng_ota;

  dwa_pointer pointer (
    .clk   (clk_b),
    .rst_n (rst_n),
    .therm (q),
    .sel   (sel)
  );

  // stop on a parameter that was not given
  task missing(input reg [255:0] name);
    $fatal(1, "model: no +%0s=VALUE given", name);
  endtask

  // read the parameters, every one of which must be given
  initial begin
    if (!$value$plusargs("period=%f", period)) missing("period");
    if (!$value$plusargs("clk_delay=%f", clk_delay)) missing("clk_delay");
    if (!$value$plusargs("clk_high=%f", clk_high)) missing("clk_high");
    if (!$value$plusargs("decide=%f", decide)) missing("decide");
    if (!$value$plusargs("dac_delay=%f", dac_delay)) missing("dac_delay");
    if (!$value$plusargs("lo_amp=%f", lo_amp)) missing("lo_amp");
    if (!$value$plusargs("lo_weight=%f", lo_weight)) missing("lo_weight");
    if (!$value$plusargs("rf_weight=%f", rf_weight)) missing("rf_weight");
    if (!$value$plusargs("cubic=%f", cubic)) missing("cubic");
    if (!$value$plusargs("rise_a=%f", rise_a)) missing("rise_a");
    if (!$value$plusargs("fall_a=%f", fall_a)) missing("fall_a");
    if (!$value$plusargs("post_a=%f", post_a)) missing("post_a");
    if (!$value$plusargs("rise_b=%f", rise_b)) missing("rise_b");
    if (!$value$plusargs("fall_b=%f", fall_b)) missing("fall_b");
    if (!$value$plusargs("post_b=%f", post_b)) missing("post_b");
    if (!$value$plusargs("chop=%d", chop)) missing("chop");
    if (!$value$plusargs("i_mix=%f", i_mix)) missing("i_mix");
    if (!$value$plusargs("unit0=%f", unit0)) missing("unit0");
    if (!$value$plusargs("unit1=%f", unit1)) missing("unit1");
    if (!$value$plusargs("unit2=%f", unit2)) missing("unit2");
    if (!$value$plusargs("c_diff=%f", c_diff)) missing("c_diff");
    if (!$value$plusargs("ota_gain=%f", ota_gain)) missing("ota_gain");
    if (!$value$plusargs("cvg_ratio=%f", cvg_ratio)) missing("cvg_ratio");
    if (!$value$plusargs("thr0=%f", thr0)) missing("thr0");
    if (!$value$plusargs("thr1=%f", thr1)) missing("thr1");
    if (!$value$plusargs("thr2=%f", thr2)) missing("thr2");
    if (!$value$plusargs("band_hz=%f", band_hz)) missing("band_hz");
    if (!$value$plusargs("cmp_noise=%f", cmp_noise)) missing("cmp_noise");
    if (!$value$plusargs("bridge_noise=%f", bridge_noise)) missing("bridge_noise");
    if (!$value$plusargs("ota_noise=%f", ota_noise)) missing("ota_noise");
    if (!$value$plusargs("amplitude=%f", amplitude)) missing("amplitude");
    if (!$value$plusargs("tone_hz=%f", tone_hz)) missing("tone_hz");
    if (!$value$plusargs("tone_phase=%f", tone_phase)) missing("tone_phase");
    if (!$value$plusargs("codes=%d", codes)) missing("codes");
    if (!$value$plusargs("settle=%d", settle)) missing("settle");
    if (!$value$plusargs("seed=%d", seed)) missing("seed");
    if (!$value$plusargs("record=%s", record)) missing("record");
    record_file = $fopen(record, "w");
    if (record_file == 0) begin
      $fatal(1, "model: cannot open the record file");
    end

    // Each noise source draws from its own seeded sequence.
    rng_cmp = seed * 3 + 1;
    rng_bridge = seed * 3 + 2;
    rng_ota = seed * 3 + 3;
    omega = 2.0 * PI / period;

    // A current-input integrator has no resistor at its virtual grounds, so the OTA's finite gain
    // only leaves the charge of x / A0 on the virtual-ground and integrating capacitors.
    charge_gain = 1.0 / (1.0 + (1.0 + cvg_ratio) / ota_gain);

    // White samples, one a period, with the given rms inside the band
    noise_scale = $sqrt(1.0e9 / period / (2.0 * band_hz));

    // Pulse the pointer's reset, as power-down would leave it, before the first clk_b edge.
    #0.1 rst_n = 1'b0;
    #0.9 rst_n = 1'b1;
  end

  // in-phase RF envelope at time t, differential volts at the pins
  function real envelope(input real t);
    envelope = amplitude * $cos(2.0 * PI * tone_hz * t * 1.0e-9 + tone_phase);
  endfunction

  // RF path into the summing node, with the cubic term that the mixer bench measures
  function real rf_path(input real rf);
    rf_path = rf_weight * (rf + cubic * rf * rf * rf);
  endfunction

  // Zero of slope * lo_weight * lo_amp * sin(w tau) + rf_path(env cos(2 w tau)) + noise near tau = 0,
  // the limiter's crossing relative to the LO zero crossing, in ns.
  function real crossing(input real slope, input real env, input real noise);
    real tau, f, df, rf;
    integer step;
    begin
      tau = -(rf_path(env) + noise) / (slope * lo_weight * lo_amp * omega);
      for (step = 0; step < 2; step = step + 1) begin
        rf = env * $cos(2.0 * omega * tau);
        f = slope * lo_weight * lo_amp * $sin(omega * tau) + rf_path(rf) + noise;
        df = slope * lo_weight * lo_amp * omega * $cos(omega * tau)
             - rf_weight * (1.0 + 3.0 * cubic * rf * rf) * 2.0 * omega * env * $sin(2.0 * omega * tau);
        tau = tau - f / df;
      end
      crossing = tau;
    end
  endfunction

  // Delay from a crossing to the comparator's crossed output. The input chopper inverts the
  // comparator when crossed is set; the internal edge is the rising one when the chopped input
  // rises, and the output crossing undoes the inversion ahead of the hold latch and drivers. The
  // hold latch masks the swap at each clk edge, because every delay is shorter than its window.
  function real edge_delay(input integer input_rising, input integer crossed, input real rise,
                           input real fall, input real post);
    begin
      edge_delay = ((input_rising ^ crossed) ? rise : fall) + (input_rising ? post : 0.0);
    end
  endfunction

  // bring the integrator up to now with the currents that flowed since the last event
  task integrate;
    real now;
    begin
      now = $realtime;
      x = x + charge_gain * (i_bridges - i_dac + i_noise) * (now - t_last) / c_diff * 1.0e-3;
      t_last = now;
    end
  endtask

  // LO zero crossings: comparators A and B, bridge noise
  initial begin : lo_crossings
    real t0, env, tau;
    integer half, rising, crossed_a;
    #(period * 0.75);
    for (half = 0; ; half = half + 1) begin
      // Wake a quarter period ahead of each LO zero crossing, which lies at t0.
      t0 = period + half * period / 2.0;
      rising = (half % 2 == 0);
      env = envelope(t0);

      // Chop state at the crossing: clk is low around the rising LO crossing and high around the
      // falling one. Comparator B takes the chop phases the other way round.
      crossed_a = chop ? !rising : 0;

      // A limits RF + LO; its input rises through the rising LO crossing.
      tau = crossing(rising ? 1.0 : -1.0, env, cmp_noise * $dist_normal(rng_cmp, 0, 1000000) * 1.0e-6);
      a_out <= #(t0 + tau + edge_delay(rising, crossed_a, rise_a, fall_a, post_a) - $realtime) rising;

      // B limits RF - LO; its input falls through the rising LO crossing.
      tau = crossing(rising ? -1.0 : 1.0, env, cmp_noise * $dist_normal(rng_cmp, 0, 1000000) * 1.0e-6);
      b_out <= #(t0 + tau + edge_delay(!rising, !crossed_a, rise_b, fall_b, post_b) - $realtime) !rising;

      // one bridge noise sample a period, from the rising LO crossing
      if (rising) begin
        #(t0 - $realtime);
        integrate();
        i_noise = bridge_noise * noise_scale * $dist_normal(rng_bridge, 0, 1000000) * 1.0e-6;
        #(period / 4.0);
      end else begin
        #(t0 + period / 4.0 - $realtime);
      end
    end
  end

  // H-bridges: each steers I_mix one way or the other, so the pair cancels at 50 % duty
  always @(a_out or b_out) begin
    integrate();
    a_high = a_out;
    b_high = b_out;
    i_bridges = i_mix * ((a_high ? 1.0 : -1.0) + (b_high ? 1.0 : -1.0));
  end

  // sampling clock, rising clk_delay after each rising LO zero crossing
  initial begin : sampling_clock
    integer n;
    for (n = 1; ; n = n + 1) begin
      #(n * period + clk_delay - $realtime) clk = 1'b1;
      #(clk_high) clk = 1'b0;
    end
  end

  // quantizer: three latches on the integrator output at clk rising
  always @(posedge clk) begin : quantizer
    real v;
    integrate();
    v = x + ota_noise * (1.0 + cvg_ratio) * noise_scale * $dist_normal(rng_ota, 0, 1000000) * 1.0e-6;
    q <= #(decide) {v > thr2, v > thr1, v > thr0};
  end

  // DAC: three units, each pushing its own current one way or the other, switched after clk_b
  always @(sel) sel_late <= #(dac_delay) sel;

  always @(sel_late) begin
    integrate();
    i_dac = (sel_late[0] ? unit0 : -unit0) + (sel_late[1] ? unit1 : -unit1) + (sel_late[2] ? unit2 : -unit2);
  end

  // record the count that the pointer registers at each clk_b rise
  always @(posedge clk_b) begin
    if (rst_n) begin
      if (count_written >= settle)
        $fdisplay(record_file, "%0d", {1'b0, q[0]} + {1'b0, q[1]} + {1'b0, q[2]});
      count_written = count_written + 1;
      if (count_written >= settle + codes) begin
        $fclose(record_file);
        $finish(0);
      end
    end
  end

endmodule
