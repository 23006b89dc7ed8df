// Kick bench for the blaref model. The ADC's clock follows a schedule of
// kicks (+kicks=FILE, one line a kick: start, vref phase and gap in ns, and
// the plate's reset voltage before it) with 1 ns edges at vdd, as the
// transistor benches' adc_clock does. The speed pin follows +speed=FILE
// (lines of time in ns and level). It writes vref every +every steps to
// +wave=FILE and, for each kick, to +probe=FILE: vref at +probe_ns after
// its start, and the last time in its vref phase at which vref lies more
// than 1 mV and more than +fine_mv from +static=VOLTS, plus one step.

`timescale 1ps/1fs

module blaref_tb #(
  parameter real STEP_PS = 10.0
);

  localparam int MAXKICK = 20000;
  localparam int MAXEDGE = 64;

  logic       speed;
  logic [4:0] trim;
  real        vref, i_load, plate, g_ref, g_gnd, v_reset;

  blaref #(.STEP_PS(STEP_PS)) dut (.speed(speed), .trim(trim), .i_load(i_load), .vref(vref));
  adc_load #(.STEP_PS(STEP_PS)) adc (.vref(vref), .g_ref(g_ref), .g_gnd(g_gnd), .v_reset(v_reset),
                                     .i_load(i_load), .plate(plate));

  real kick_start[0:MAXKICK-1], kick_ref[0:MAXKICK-1], kick_gap[0:MAXKICK-1], kick_reset[0:MAXKICK-1];
  real edge_time[0:MAXEDGE-1];
  int  edge_level[0:MAXEDGE-1];
  int  kicks, edges, every, trim_code, status, file, wave, probe, next_edge, current, step;
  real vdd, stop_ns, probe_ns, now_ns, t_kick, level;
  real start_ns, ref_ns, gap_ns, reset_v, edge_ns;
  real static_v, fine_mv, probe_v, out_coarse, out_fine;
  string kick_name, speed_name, wave_name, probe_name;
  logic probed[0:MAXKICK-1];

  // a gate: up over 1 ns from t_on, down over 1 ns from t_off
  function automatic real ramp_pulse(input real t, input real t_on, input real t_off, input real high);
    real up, down;
    up = t <= t_on ? 0.0 : (t >= t_on + 1.0 ? 1.0 : t - t_on);
    down = t <= t_off ? 0.0 : (t >= t_off + 1.0 ? 1.0 : t - t_off);
    return high*(up - down);
  endfunction

  initial begin
    if (!$value$plusargs("kicks=%s", kick_name)) $fatal(1, "blaref_tb: +kicks=FILE is missing");
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "blaref_tb: +vdd=VOLTS is missing");
    if (!$value$plusargs("stop_ns=%f", stop_ns)) $fatal(1, "blaref_tb: +stop_ns=TIME is missing");
    if (!$value$plusargs("trim=%d", trim_code)) trim_code = 0;
    if (!$value$plusargs("every=%d", every)) every = 10;
    if (!$value$plusargs("probe_ns=%f", probe_ns)) probe_ns = 60.0;
    if (!$value$plusargs("static=%f", static_v)) static_v = 0.0;
    if (!$value$plusargs("fine_mv=%f", fine_mv)) fine_mv = 0.122;

    // kick schedule
    file = $fopen(kick_name, "r");
    if (file == 0) $fatal(1, "blaref_tb: cannot read %s", kick_name);
    kicks = 0;
    while (!$feof(file)) begin
      status = $fscanf(file, "%f %f %f %f\n", start_ns, ref_ns, gap_ns, reset_v);
      if (status == 4) begin
        if (kicks >= MAXKICK) $fatal(1, "blaref_tb: more than %0d kicks", MAXKICK);
        if (kicks > 0 && start_ns <= kick_start[kicks - 1]) $fatal(1, "blaref_tb: kick %0d starts before the one above it", kicks);
        kick_start[kicks] = start_ns;
        kick_ref[kicks] = ref_ns;
        kick_gap[kicks] = gap_ns;
        kick_reset[kicks] = reset_v;
        probed[kicks] = 1'b0;
        kicks++;
      end else if (status != -1)
        $fatal(1, "blaref_tb: line %0d of %s is not four numbers", kicks + 1, kick_name);
    end
    $fclose(file);
    if (kicks == 0) $fatal(1, "blaref_tb: %s holds no kick", kick_name);

    // speed pin: the level at time 0, then its edges
    edges = 0;
    if ($value$plusargs("speed=%s", speed_name)) begin
      file = $fopen(speed_name, "r");
      if (file == 0) $fatal(1, "blaref_tb: cannot read %s", speed_name);
      while (!$feof(file)) begin
        status = $fscanf(file, "%f %f\n", edge_ns, level);
        if (status == 2) begin
          if (edges >= MAXEDGE) $fatal(1, "blaref_tb: more than %0d speed edges", MAXEDGE);
          edge_time[edges] = edge_ns;
          edge_level[edges] = level > 0.5;
          edges++;
        end else if (status != -1)
          $fatal(1, "blaref_tb: a line of %s is not two numbers", speed_name);
      end
      $fclose(file);
    end
    if (edges == 0 || edge_time[0] != 0.0) $fatal(1, "blaref_tb: the speed file must give the level at 0 ns");

    wave = 0;
    probe = 0;
    if ($value$plusargs("wave=%s", wave_name)) begin
      wave = $fopen(wave_name, "w");
      if (wave == 0) $fatal(1, "blaref_tb: cannot write %s", wave_name);
    end
    if ($value$plusargs("probe=%s", probe_name)) begin
      if (static_v == 0.0) $fatal(1, "blaref_tb: +probe needs +static=VOLTS");
      probe = $fopen(probe_name, "w");
      if (probe == 0) $fatal(1, "blaref_tb: cannot write %s", probe_name);
    end

    speed = edge_level[0];
    next_edge = 1;
    trim = trim_code[4:0];
    v_reset = kick_reset[0];
    g_ref = 0.0;
    g_gnd = vdd;
    current = 0;
    probe_v = 0.0;
    out_coarse = 0.0;
    out_fine = 0.0;
    step = 0;
  end

  // one probe line a kick, once its vref phase is over
  task automatic report(input int kick);
    if (!probed[kick]) $fatal(1, "blaref_tb: kick %0d ended before its probe time", kick);
    $fdisplay(probe, "%0d %.6f %.9f %.4f %.4f", kick, kick_start[kick], probe_v,
              out_coarse + STEP_PS/1000.0, out_fine + STEP_PS/1000.0);
    out_coarse = 0.0;
    out_fine = 0.0;
  endtask

  // clock, speed pin and the records, once a step ahead of the model
  always #(STEP_PS) begin
    now_ns = $realtime/1000.0;
    if (next_edge < edges && now_ns >= edge_time[next_edge]) begin
      speed = edge_level[next_edge];
      next_edge++;
    end

    // the kick in progress is the last one whose ground phase has ended
    while (current + 1 < kicks && now_ns >= kick_start[current + 1] - kick_gap[current + 1]) begin
      if (probe != 0) report(current);
      current++;
    end
    t_kick = kick_start[current];
    g_ref = ramp_pulse(now_ns, t_kick, t_kick + kick_ref[current], vdd);
    g_gnd = vdd - ramp_pulse(now_ns, t_kick - kick_gap[current], t_kick + kick_ref[current] + kick_gap[current], vdd);
    v_reset = current + 1 < kicks && now_ns >= t_kick + kick_ref[current] ? kick_reset[current + 1] : kick_reset[current];

    if (probe != 0 && now_ns >= t_kick && now_ns <= t_kick + kick_ref[current]) begin
      if (vref > static_v + 1e-3 || vref < static_v - 1e-3)
        out_coarse = now_ns - t_kick;
      if (vref > static_v + fine_mv*1e-3 || vref < static_v - fine_mv*1e-3)
        out_fine = now_ns - t_kick;
    end
    if (probe != 0 && !probed[current] && now_ns >= t_kick + probe_ns) begin
      probe_v = vref;
      probed[current] = 1'b1;
    end
    if (wave != 0 && step % every == 0)
      $fdisplay(wave, "%.4f %.9f %.6f %0d", now_ns, vref, plate, speed);
    step++;

    if (now_ns >= stop_ns) begin
      if (wave != 0) $fclose(wave);
      if (probe != 0) begin
        if (now_ns >= kick_start[current] + kick_ref[current]) report(current);
        $fclose(probe);
      end
      $finish;
    end
  end

endmodule
