// The ADC's sampling network in real numbers, as benches/adc_load.spice: a
// plate of cs on vref through an NMOS switch, reset through a second one.
// g_ref and g_gnd are the switches' gate voltages; between kicks the plate
// goes to v_reset (0 V in the settling benches). The switches follow a
// square law with mobility reduction, fitted to the kit's device by
// model/fit.py (blaref_params.svh holds the fit as adc_* values).

`timescale 1ps/1fs

module adc_load #(
  parameter real STEP_PS = 10.0
) (
  input  real vref,
  input  real g_ref,
  input  real g_gnd,
  input  real v_reset,
  output real i_load,
  output real plate
);

  localparam real DT = STEP_PS*1e-12;

  real adc_cs, adc_beta, adc_vt, adc_theta;
  `include "adc_params.svh"

  real v_plate, i_ref, i_gnd;

  // drain current from the higher to the lower terminal, signed a to b
  function automatic real switch_current(input real gate, input real a, input real b);
    real low, high, overdrive, vds, triode, current;
    low = a < b ? a : b;
    high = a < b ? b : a;
    overdrive = gate - low - adc_vt;
    if (overdrive <= 0.0)
      return 0.0;
    vds = high - low;
    triode = overdrive > vds ? overdrive - vds : 0.0;
    current = adc_beta*(overdrive*overdrive - triode*triode)/2.0/(1.0 + adc_theta*overdrive);
    return a > b ? current : -current;
  endfunction

  initial begin
    set_adc_parameters;
    v_plate = 0.0;
  end

  always #(STEP_PS) begin
    i_ref = switch_current(g_ref, vref, v_plate);
    i_gnd = switch_current(g_gnd, v_plate, v_reset);
    v_plate += DT*(i_ref - i_gnd)/adc_cs;
    i_load <= i_ref;
    plate <= v_plate;
  end

endmodule
