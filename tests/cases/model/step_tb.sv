// Drives model/blaref.sv straight: pins from plusargs, a load current step
// of +load_ua from +at_ns, and vref printed at each +print_ns multiple.
`timescale 1ps/1fs

module step_tb;
  logic       speed;
  logic [4:0] trim;
  real        i_load, vref, load_ua, at_ns, print_ns, stop_ns;
  int         speed_pin, trim_code, unknown_at;

  blaref #(.STEP_PS(10.0)) dut (.speed(speed), .trim(trim), .i_load(i_load), .vref(vref));

  initial begin
    if (!$value$plusargs("speed=%d", speed_pin)) speed_pin = 1;
    if (!$value$plusargs("trim=%d", trim_code)) trim_code = 0;
    if (!$value$plusargs("load_ua=%f", load_ua)) load_ua = 0.0;
    if (!$value$plusargs("at_ns=%f", at_ns)) at_ns = 100.0;
    if (!$value$plusargs("print_ns=%f", print_ns)) print_ns = 1.0;
    if (!$value$plusargs("stop_ns=%f", stop_ns)) stop_ns = 200.0;
    if (!$value$plusargs("unknown_at=%d", unknown_at)) unknown_at = -1;
    speed = speed_pin[0];
    trim = trim_code[4:0];
    i_load = 0.0;
    #(at_ns*1000.0) i_load = load_ua*1e-6;
  end

  initial if (unknown_at >= 0) begin
    #(unknown_at*1000.0);
    trim = 5'b0z000;
  end

  always #(print_ns*1000.0) begin
    $display("vref %.3f %.9f", $realtime/1000.0, vref);
    if ($realtime/1000.0 >= stop_ns) $finish;
  end
endmodule
