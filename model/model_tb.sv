// Stimulus for the real-number model: one tone, two tones or supply ripple, with the IF pair dumped.
`timescale 1ps/1ps

module model_tb;

  // STIMULUS, FROM PLUSARGS
  real rf_amplitude   = 0.0;     // V, available voltage of each tone
  real rf_frequency_1 = 905.0e6;
  real rf_frequency_2 = 0.0;     // second tone, off at 0
  real lo_amplitude   = 0.4472;  // V, available voltage, 0 dBm in 100 ohm
  real lo_frequency   = 450.0e6;
  real ripple         = 0.0;     // V, peak on VDD at 2 MHz
  real stop_ns        = 600.0;
  real dump_ps        = 100.0;
  string dump_name    = "model_dump.txt";

  real rfp, rfn, lop, lon, vdd;
  real ifp, ifn, atbp, atbn, lop_current, lon_current, rf_leak;

  field_doubler #(
`include "corner_parameters.svh"
  ) dut (
    .rfp(rfp), .rfn(rfn), .lop(lop), .lon(lon), .vdd(vdd),
    .force_rf(1'b0), .force_lop(1'b0), .force_lon(1'b0),
    .test_en(1'b0), .sns_lo(1'b0), .sns_rf(1'b0), .bias_off_in(1'b0), .rd_if(1'b0),
    .ifp(ifp), .ifn(ifn), .atbp(atbp), .atbn(atbn),
    .lop_current(lop_current), .lon_current(lon_current), .rf_leak(rf_leak)
  );

  localparam real PI = 3.14159265358979;

  // SOURCES
  // Each RF leg carries the available voltage as its open-circuit amplitude, as in the benches.
  real t;

  always #(5.0) begin
    t   = $realtime * 1.0e-12;
    rfp = rf_amplitude * ($sin(2.0 * PI * rf_frequency_1 * t)
                          + (rf_frequency_2 > 0.0 ? $sin(2.0 * PI * rf_frequency_2 * t) : 0.0));
    rfn = -rfp;
    lop = lo_amplitude * $sin(2.0 * PI * lo_frequency * t);
    lon = -lop;
    vdd = dut.VDD_NOMINAL + ripple * $sin(2.0 * PI * 2.0e6 * t);
  end

  // RUN AND DUMP
  integer dump;

  initial begin
    void'($value$plusargs("rf_amplitude=%f", rf_amplitude));
    void'($value$plusargs("rf_frequency_1=%f", rf_frequency_1));
    void'($value$plusargs("rf_frequency_2=%f", rf_frequency_2));
    void'($value$plusargs("lo_amplitude=%f", lo_amplitude));
    void'($value$plusargs("ripple=%f", ripple));
    void'($value$plusargs("stop_ns=%f", stop_ns));
    void'($value$plusargs("dump=%s", dump_name));
    dump = $fopen(dump_name, "w");
    if (dump == 0) begin
      $display("model_tb: cannot open %s", dump_name);
      $fatal(1);
    end
    while ($realtime < stop_ns * 1.0e3) begin
      #(dump_ps);
      $fwrite(dump, "%.6e %.9e %.9e %.9e\n", $realtime * 1.0e-12, ifp - ifn, (ifp + ifn) / 2.0, rf_leak);
    end
    $fclose(dump);
    $finish;
  end

endmodule
