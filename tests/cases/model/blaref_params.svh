// Test parameters for model/blaref.sv: a buffer that is one conductance of
// 10 mS in fast mode (1 mS in low power), through its sink path only, on
// 20 pF, so vref answers a load step with a 2 ns (20 ns) time constant.
task automatic set_parameters;
  c_dec = 20e-12;
  vset0 = 1.0;
  vset_bit[0] = 2.5e-3; vset_bit[1] = 5e-3; vset_bit[2] = 10e-3; vset_bit[3] = 20e-3; vset_bit[4] = -40e-3;
  offset[0] = 1e-3;
  offset[1] = -1e-3;
  c_out[0] = 0.0;
  c_out[1] = 0.0;
  i_q[0] = 50e-6;
  i_q[1] = 500e-6;
  poles[0] = 1;
  poles[1] = 1;
  // one far pole with a residue of zero, so that each mode has a section
  pole_re[0] = -1e12; pole_im[0] = 0.0;
  pole_re[16] = -1e12; pole_im[16] = 0.0;
  direct[0] = 1e-3; direct[1] = 0.0; direct[2] = 10e-3; direct[3] = 0.0;
  res_re[0] = 0.0; res_im[0] = 0.0; res_re[16] = 0.0; res_im[16] = 0.0;
  res_re[32] = 0.0; res_im[32] = 0.0; res_re[48] = 0.0; res_im[48] = 0.0;
  shape_step = 10e-9;
  shape_points = 3;
  rise_alpha[0] = 0.0; rise_alpha[1] = 0.5; rise_alpha[2] = 1.0;
  rise_dv[0] = 0.0; rise_dv[1] = 0.0; rise_dv[2] = 0.0;
  fall_alpha[0] = 0.0; fall_alpha[1] = 0.5; fall_alpha[2] = 1.0;
  fall_dv[0] = 0.0; fall_dv[1] = 0.0; fall_dv[2] = 0.0;
endtask
