// blaref real-number model: the 1.000 V reference as the transistors show it
// at one corner. vref is the decap node, driven by the buffer's closed-loop
// output current and loaded by i_load, the current that the ADC's sampling
// network draws. The buffer is its closed-loop output admittance on the
// error (vtarget - vref), split into the path through the sink device MNO
// and the rest; each path stops at the quiescent current, where its output
// device turns off, which is what slows a large kick. The speed pin moves
// the buffer between the two modes' admittances as the bias lines settle.
// Every value comes from blaref_params.svh, which model/fit.py writes from
// the block simulations of one corner.

`timescale 1ps/1fs

module blaref #(
  parameter real STEP_PS = 10.0
) (
  input  logic       speed,
  input  logic [4:0] trim,
  input  real        i_load,
  output real        vref
);

  localparam int NMAX = 16;
  localparam int NSHAPE = 2048;
  localparam real DT = STEP_PS*1e-12;

  // parameters: mode 0 low power, 1 fast; path 0 through MNO, 1 the rest.
  // Poles are indexed [mode*NMAX + k], residues and direct terms by the
  // slot mode*2 + path; the two paths of a mode share their poles.
  real c_dec;
  real vset0;
  real vset_bit[0:4];
  real offset[0:1];
  real c_out[0:1];
  real i_q[0:1];
  int  poles[0:1];
  real direct[0:3];
  real pole_re[0:2*NMAX-1], pole_im[0:2*NMAX-1];
  real res_re[0:4*NMAX-1], res_im[0:4*NMAX-1];
  real shape_step;
  int  shape_points;
  real rise_alpha[0:NSHAPE-1], rise_dv[0:NSHAPE-1];
  real fall_alpha[0:NSHAPE-1], fall_dv[0:NSHAPE-1];

  `include "blaref_params.svh"

  // discrete sections: x <- z x + g e, exact for e held over a step; each
  // path adds up the real parts of r x
  real z_re[0:2*NMAX-1], z_im[0:2*NMAX-1], g_re[0:2*NMAX-1], g_im[0:2*NMAX-1];
  real x_re[0:2*NMAX-1], x_im[0:2*NMAX-1];

  real v, e, vtarget, i_buf, conductance, i_mode[0:1], i_path[0:3], capacitance;
  real alpha, alpha_from, bias_dv, since_edge;
  logic mode_now, started;
  logic [4:0] trim_now;
  logic resting[0:1];
  int   k, n, mode;
  real  mag, angle, denominator, x_new, target;

  function automatic real clamp_high(input real value, input real limit);
    return value > limit ? limit : value;
  endfunction

  function automatic real clamp_low(input real value, input real limit);
    return value < limit ? limit : value;
  endfunction

  // linear interpolation in a settling shape, flat after its end
  function automatic real shape_at(input int rise, input int dv, input real t);
    real position, fraction, low, high;
    int index;
    position = t/shape_step;
    if (position >= shape_points - 1)
      index = shape_points - 2;
    else
      index = $rtoi(position);
    fraction = position - index;
    if (fraction > 1.0)
      fraction = 1.0;
    if (rise != 0) begin
      low = dv != 0 ? rise_dv[index] : rise_alpha[index];
      high = dv != 0 ? rise_dv[index + 1] : rise_alpha[index + 1];
    end else begin
      low = dv != 0 ? fall_dv[index] : fall_alpha[index];
      high = dv != 0 ? fall_dv[index + 1] : fall_alpha[index + 1];
    end
    return low + fraction*(high - low);
  endfunction

  function automatic real trim_target(input logic [4:0] code);
    real value;
    value = vset0;
    for (int bit_index = 0; bit_index < 5; bit_index++)
      if (code[bit_index])
        value += vset_bit[bit_index];
    return value;
  endfunction

  initial begin
    set_parameters;
    for (mode = 0; mode < 2; mode++)
      for (k = 0; k < poles[mode]; k++) begin
        n = mode*NMAX + k;
        mag = $exp(pole_re[n]*DT);
        angle = pole_im[n]*DT;
        z_re[n] = mag*$cos(angle);
        z_im[n] = mag*$sin(angle);

        // g = (z - 1)/p, which is DT for a pole near zero, where z - 1 cancels
        denominator = pole_re[n]*pole_re[n] + pole_im[n]*pole_im[n];
        if (denominator*DT*DT < 1e-12) begin
          g_re[n] = DT;
          g_im[n] = 0.0;
        end else begin
          g_re[n] = ((z_re[n] - 1.0)*pole_re[n] + z_im[n]*pole_im[n])/denominator;
          g_im[n] = (z_im[n]*pole_re[n] - (z_re[n] - 1.0)*pole_im[n])/denominator;
        end

        // a complex pole stands for its conjugate too
        if (pole_im[n] != 0.0)
          for (int path = 0; path < 2; path++) begin
            res_re[(2*mode + path)*NMAX + k] *= 2.0;
            res_im[(2*mode + path)*NMAX + k] *= 2.0;
          end
        x_re[n] = 0.0;
        x_im[n] = 0.0;
      end
    resting[0] = 1'b0;
    resting[1] = 1'b0;
    started = 1'b0;
  end

  always #(STEP_PS) begin
    if ((^{speed, trim}) === 1'bx)
      $fatal(1, "blaref model: speed or trim is unknown (speed %b, trim %b) at %0t fs", speed, trim, $time);

    // start settled in the mode and code the pins give
    if (!started) begin
      started = 1'b1;
      mode_now = speed;
      trim_now = trim;
      target = trim_target(trim);
      alpha = speed;
      alpha_from = speed;
      since_edge = shape_step*shape_points;
      v = target + offset[speed];
    end
    if (trim !== trim_now) begin
      trim_now = trim;
      target = trim_target(trim);
    end

    // bias lines: the measured settling after each edge of the speed pin
    if (speed !== mode_now) begin
      mode_now = speed;
      alpha_from = alpha;
      since_edge = 0.0;
    end
    if (since_edge >= shape_step*(shape_points - 1)) begin
      alpha = mode_now;
      bias_dv = 0.0;
    end else if (mode_now) begin
      alpha = alpha_from + (1.0 - alpha_from)*shape_at(1, 0, since_edge);
      bias_dv = (1.0 - alpha_from)*shape_at(1, 1, since_edge);
      since_edge += DT;
    end else begin
      alpha = alpha_from*(1.0 - shape_at(0, 0, since_edge));
      bias_dv = alpha_from*shape_at(0, 1, since_edge);
      since_edge += DT;
    end

    // error against vset, the trim DAC and the mode's offset
    vtarget = target + alpha*offset[1] + (1.0 - alpha)*offset[0] + bias_dv;
    e = vtarget - v;

    // each path of each mode: Y(s) e = direct e + sum of sections; the
    // direct term acts on the new vref below, so it is kept apart. A mode
    // that has fully handed over rests with its states at zero, the state
    // of a loop in balance.
    for (mode = 0; mode < 2; mode++) begin
      i_path[2*mode] = 0.0;
      i_path[2*mode + 1] = 0.0;
      if (alpha == 1.0 - mode) begin
        if (!resting[mode])
          for (k = 0; k < poles[mode]; k++) begin
            x_re[mode*NMAX + k] = 0.0;
            x_im[mode*NMAX + k] = 0.0;
          end
        resting[mode] = 1'b1;
      end else begin
        resting[mode] = 1'b0;
        for (k = 0; k < poles[mode]; k++) begin
          n = mode*NMAX + k;
          i_path[2*mode] += res_re[2*mode*NMAX + k]*x_re[n] - res_im[2*mode*NMAX + k]*x_im[n];
          i_path[2*mode + 1] += res_re[(2*mode + 1)*NMAX + k]*x_re[n] - res_im[(2*mode + 1)*NMAX + k]*x_im[n];
          x_new = z_re[n]*x_re[n] - z_im[n]*x_im[n] + g_re[n]*e;
          x_im[n] = z_re[n]*x_im[n] + z_im[n]*x_re[n] + g_im[n]*e;
          x_re[n] = x_new;
        end
      end
    end

    // MNO cannot source more than it carries at rest, the rest cannot sink more
    for (mode = 0; mode < 2; mode++)
      i_mode[mode] = clamp_high(i_path[2*mode] + direct[2*mode]*e, i_q[mode])
                     - direct[2*mode]*e
                     + clamp_low(i_path[2*mode + 1] + direct[2*mode + 1]*e, -i_q[mode])
                     - direct[2*mode + 1]*e;
    i_buf = alpha*i_mode[1] + (1.0 - alpha)*i_mode[0];
    conductance = alpha*(direct[2] + direct[3]) + (1.0 - alpha)*(direct[0] + direct[1]);

    // vref node: C dv/dt = i_buf + g (vtarget - v) - i_load, the conductance
    // taken at the new v so that a long step stays stable
    capacitance = c_dec + alpha*c_out[1] + (1.0 - alpha)*c_out[0];
    v = (capacitance*v + DT*(i_buf + conductance*vtarget - i_load))/(capacitance + DT*conductance);
    vref <= v;
  end

endmodule
