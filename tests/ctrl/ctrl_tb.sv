// Self-checking testbench of the test controller around the mixer model.
`timescale 1ns/1ps

module ctrl_tb;

  localparam real CLOCK_NS   = 20.0;
  localparam int  GAP_CYCLES = 4;

  localparam logic [3:0] SYNC     = 4'b1010;
  localparam logic [1:0] IDLE     = 2'b00;
  localparam logic [1:0] SENSE_LO = 2'b01;
  localparam logic [1:0] SENSE_RF = 2'b10;
  localparam logic [1:0] MEASURE  = 2'b11;

  localparam real LO_FORCE_OFFSET = 0.1;    // V, LOP below the sensed bias for the rppd reading
  localparam real LO_AMPLITUDE    = 0.437;  // V, LO peak at the gates
  localparam real RF_STEP         = 0.01;   // V on each RF pin, opposite signs
  localparam real R_TOLERANCE     = 0.005;
  localparam real GAIN_TOLERANCE  = 0.001;
  localparam real VOLT_TOLERANCE  = 1.0e-6;

  // TESTER
  logic clk      = 1'b0;
  logic clock_on = 1'b0;
  logic rst_n;
  logic sen      = 1'b0;
  logic sdi      = 1'b0;
  logic test_en  = 1'b0;

  logic force_rf  = 1'b0;
  logic force_lop = 1'b0;
  logic force_lon = 1'b0;
  real  rfp = 0.0, rfn = 0.0, lop = 0.0, lon = 0.0;
  real  vdd = 1.2;

  always #(CLOCK_NS / 2.0) clk = clock_on && !clk;

  // CONTROLLER AND MIXER
  logic sns_lo, sns_rf, bias_off, rd_if, ready;
  real  ifp, ifn, atbp, atbn, lop_current, lon_current, rf_leak;

  fd_test_ctrl ctrl (
    .clk(clk), .rst_n(rst_n), .sen(sen), .sdi(sdi),
    .sns_lo(sns_lo), .sns_rf(sns_rf), .bias_off(bias_off), .rd_if(rd_if), .ready(ready)
  );

  // The model's timed signal path is stepped every nanosecond instead of every 10 ps to keep the run
  // to seconds. The bench reads only the DC test bus, which does not depend on the step.
  field_doubler #(.STEP_PS(1000.0)) dut (
    .rfp(rfp), .rfn(rfn), .lop(lop), .lon(lon), .vdd(vdd),
    .force_rf(force_rf), .force_lop(force_lop), .force_lon(force_lon),
    .test_en(test_en), .sns_lo(sns_lo), .sns_rf(sns_rf), .bias_off_in(bias_off), .rd_if(rd_if),
    .ifp(ifp), .ifn(ifn), .atbp(atbp), .atbn(atbn),
    .lop_current(lop_current), .lon_current(lon_current), .rf_leak(rf_leak)
  );

  // CHECK BOOKKEEPING
  int checks          = 0;
  int failures        = 0;
  int unknown_outputs = 0;

  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic bit near(input real value, input real expected, input real tolerance);
    return value - expected <= tolerance && expected - value <= tolerance;
  endfunction

  function automatic string state_name(input logic [1:0] state);
    case (state)
      SENSE_LO: return "SENSE_LO";
      SENSE_RF: return "SENSE_RF";
      MEASURE:  return "MEASURE";
      default:  return "IDLE";
    endcase
  endfunction

  // sns_lo, sns_rf, bias_off, rd_if
  function automatic logic [3:0] controls_of(input logic [1:0] state);
    case (state)
      SENSE_LO: return 4'b1000;
      SENSE_RF: return 4'b0100;
      MEASURE:  return 4'b0011;
      default:  return 4'b0000;
    endcase
  endfunction

  function automatic int count_unknown();
    logic [4:0] outputs;
    int         count;
    outputs = {sns_lo, sns_rf, bias_off, rd_if, ready};
    count   = 0;
    for (int i = 0; i < 5; i++)
      if ($isunknown(outputs[i])) count++;
    return count;
  endfunction

  function automatic real test_gain(input real x);
    return dut.TEST_GAIN_REST + dut.TEST_GAIN_X2 * x**2 + dut.TEST_GAIN_X4 * x**4;
  endfunction

  // MONITORS
  always @(sns_lo, sns_rf, bias_off, rd_if)
    check(int'(sns_lo === 1'b1) + int'(sns_rf === 1'b1) + int'(bias_off === 1'b1 || rd_if === 1'b1) <= 1,
          $sformatf("controls of two states high together, sns_lo %b sns_rf %b bias_off %b rd_if %b",
                    sns_lo, sns_rf, bias_off, rd_if));

  always @(sns_lo, force_lop, force_lon)
    if (sns_lo === 1'b1 && force_lop)
      check(force_lon === 1'b0, "LON forced while LOP is forced in SENSE_LO");

  always @(bias_off, test_en, force_rf, force_lop, force_lon)
    if (test_en && bias_off === 1'b1)
      check(force_rf && force_lop && force_lon, "a pin released while BIAS_OFF is high");

  // FRAMES
  // Bits change on falling edges, first bit first. The task returns at edge E, the first rising
  // edge that samples SEN low, and checks that the held outputs do not move during the frame.
  task automatic send_bits(input logic [63:0] bits, input int count);
    logic [4:0] held;
    @(negedge clk);
    held = {sns_lo, sns_rf, bias_off, rd_if, ready};
    for (int i = count - 1; i >= 0; i--) begin
      sen = 1'b1;
      sdi = bits[i];
      @(negedge clk);
      check({sns_lo, sns_rf, bias_off, rd_if, ready} === held,
            $sformatf("outputs moved from %b to %b while a frame was shifted in",
                      held, {sns_lo, sns_rf, bias_off, rd_if, ready}));
    end
    sen = 1'b0;
    sdi = 1'b0;
    @(posedge clk);
  endtask

  // Checks every cycle from E until two cycles after READY is due. With TEST_EN low the bus
  // must read 0 V in every cycle.
  task automatic expect_sequence(input logic [1:0] state, input int settle, input string label);
    logic [3:0] expected;
    logic       ready_expected;
    for (int k = 0; k <= GAP_CYCLES + settle + 2; k++) begin
      @(negedge clk);
      expected       = k < GAP_CYCLES ? 4'b0000 : controls_of(state);
      ready_expected = k >= GAP_CYCLES + settle;
      check({sns_lo, sns_rf, bias_off, rd_if, ready} === {expected, ready_expected},
            $sformatf("%s at E+%0d, controls %b ready %b, expected %b and %b", label, k,
                      {sns_lo, sns_rf, bias_off, rd_if}, ready, expected, ready_expected));
      if (!test_en)
        check(atbp == 0.0 && atbn == 0.0,
              $sformatf("%s at E+%0d with TEST_EN low, bus reads %g V and %g V", label, k, atbp, atbn));
    end
  endtask

  task automatic command(input logic [1:0] state, input int settle);
    send_bits({48'b0, SYNC, state, 10'(settle)}, 16);
    expect_sequence(state, settle, $sformatf("%s settle %0d", state_name(state), settle));
  endtask

  task automatic malformed(input logic [63:0] bits, input int count, input string label);
    command(SENSE_RF, 0);
    send_bits(bits, count);
    expect_sequence(IDLE, 0, label);
  endtask

  task automatic expect_bus_off(input string label);
    test_en = 1'b0;
    @(negedge clk);
    check(atbp == 0.0 && atbn == 0.0,
          $sformatf("%s with TEST_EN low, bus reads %g V and %g V", label, atbp, atbn));
    test_en = 1'b1;
    @(negedge clk);
  endtask

  // PRODUCTION TEST
  real lo_bias, rf_bias, r_measured, if_rest, if_up, if_down, gain, expected_gain;
  real lo_offsets[3];

  // One sense state with the pins floating: both bus lines must read the bias, and their mean is the reading.
  task automatic sense_bias(input logic [1:0] state, input int settle, input real expected,
                            input string pair, input string figure, output real reading);
    command(state, settle);
    check(near(atbp, expected, VOLT_TOLERANCE) && near(atbn, expected, VOLT_TOLERANCE),
          $sformatf("%s reads %g V and %g V, %s bias %g V", state_name(state), atbp, atbn, pair, expected));
    reading = (atbp + atbn) / 2.0;
    $display("%s = %.6f", figure, reading);
  endtask

  task automatic production_test();
    test_en = 1'b1;

    // SENSE_LO, PINS FLOATING
    sense_bias(SENSE_LO, 25, dut.LO_BIAS, "LO", "test_lo_bias_v", lo_bias);

    // RPPD FROM THE PIN CURRENT
    // Current flows out of LOP here, and its sign is turned to give a positive resistance.
    lop       = lo_bias - LO_FORCE_OFFSET;
    force_lop = 1'b1;
    repeat (2) @(negedge clk);
    check(force_lon === 1'b0, "LON is not released during the rppd reading");
    r_measured = (atbn - lop) / -lop_current;
    check(near(r_measured, dut.LO_GATE_RESISTANCE, R_TOLERANCE * dut.LO_GATE_RESISTANCE),
          $sformatf("rppd reads %g ohm, gate resistance %g ohm", r_measured, dut.LO_GATE_RESISTANCE));
    $display("test_r_bias_kohm = %.6f", r_measured / 1.0e3);
    expect_bus_off("SENSE_LO, LOP forced");
    force_lop = 1'b0;

    // SENSE_RF, PINS FLOATING
    sense_bias(SENSE_RF, 40, dut.RF_BIAS, "RF", "test_rf_bias_v", rf_bias);
    expect_bus_off("SENSE_RF");

    // PINS FORCED AT THE SENSED BIAS BEFORE MEASURE
    lop       = lo_bias;
    lon       = lo_bias;
    rfp       = rf_bias;
    rfn       = rf_bias;
    force_lop = 1'b1;
    force_lon = 1'b1;
    force_rf  = 1'b1;
    command(MEASURE, 60);

    // LO AT ZERO AND BOTH PEAKS, RF STEPPED BOTH WAYS
    lo_offsets = '{0.0, LO_AMPLITUDE, -LO_AMPLITUDE};
    for (int state = 0; state < 3; state++) begin
      lop = lo_bias + lo_offsets[state];
      lon = lo_bias - lo_offsets[state];
      rfp = rf_bias;
      rfn = rf_bias;
      @(negedge clk);
      if_rest = atbp - atbn;
      rfp = rf_bias + RF_STEP;
      rfn = rf_bias - RF_STEP;
      @(negedge clk);
      if_up = atbp - atbn;
      rfp = rf_bias - RF_STEP;
      rfn = rf_bias + RF_STEP;
      @(negedge clk);
      if_down = atbp - atbn;

      gain          = (if_up - if_down) / (4.0 * RF_STEP);
      expected_gain = test_gain(lo_offsets[state]);
      check(near(if_rest, 0.0, VOLT_TOLERANCE),
            $sformatf("MEASURE LO state %0d reads %g V with the RF pins at rest", state, if_rest));
      check(near(gain, expected_gain, GAIN_TOLERANCE * expected_gain),
            $sformatf("MEASURE LO state %0d gain %g, model test gain %g", state, gain, expected_gain));
      $display("test_gain_%0d = %.6f", state, gain);
    end
    expect_bus_off("MEASURE");

    // RELEASE AFTER IDLE
    command(IDLE, 5);
    force_lop = 1'b0;
    force_lon = 1'b0;
    force_rf  = 1'b0;

    // Both gates are back on the bias line once the pins are released.
    command(SENSE_LO, 3);
    check(near(atbp, dut.LO_BIAS, VOLT_TOLERANCE) && near(atbn, dut.LO_BIAS, VOLT_TOLERANCE),
          $sformatf("SENSE_LO after release reads %g V and %g V", atbp, atbn));
    command(IDLE, 0);
    test_en = 1'b0;
  endtask

  // WATCHDOG
  // A hung bench stops here without a summary, which the run script reports as a failure.
  initial begin
    #(2.0e6);
    $display("FAIL at %0.3f ns: watchdog, the bench did not finish", $realtime);
    $fatal(1);
  end

  // SEQUENCE
  int settles[5] = '{0, 1, 2, 37, 1023};

  initial begin
    vdd = dut.VDD_NOMINAL;

    // POWER-UP RESET, CLOCK STOPPED
    // The nonblocking drive makes the X to 0 step an event that every flop sees at time 0.
    rst_n <= 1'b0;
    #100;
    unknown_outputs += count_unknown();
    check({sns_lo, sns_rf, bias_off, rd_if, ready} === 5'b0,
          $sformatf("outputs %b after power-up reset with the clock stopped",
                    {sns_lo, sns_rf, bias_off, rd_if, ready}));
    check(atbp == 0.0 && atbn == 0.0, "bus not at 0 V after power-up with TEST_EN low");

    clock_on = 1'b1;
    repeat (3) @(posedge clk);
    #7 rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check({sns_lo, sns_rf, bias_off, rd_if, ready} === 5'b0,
          $sformatf("outputs %b after reset release", {sns_lo, sns_rf, bias_off, rd_if, ready}));

    // EVERY COMMAND AND SETTLE COUNT, TEST_EN LOW
    foreach (settles[i])
      for (int state = 0; state < 4; state++)
        command(2'(state), settles[i]);
    command(SENSE_RF, 9);
    command(SENSE_RF, 0);

    // A new command cuts a running settle short.
    send_bits({48'b0, SYNC, SENSE_LO, 10'd300}, 16);
    repeat (GAP_CYCLES + 40) @(negedge clk);
    check(sns_lo === 1'b1 && ready === 1'b0, "SENSE_LO not settling 40 cycles after its gap");
    command(MEASURE, 4);

    // MALFORMED FRAMES
    // The long frames end in a valid MEASURE frame, and 48 bits would wrap a bit counter that
    // did not saturate back to 16.
    malformed({49'b0, SYNC, MEASURE, 9'd3}, 15, "15-bit frame");
    malformed({47'b0, 1'b1, SYNC, MEASURE, 10'd3}, 17, "17-bit frame");
    malformed({32'hffff_0000, SYNC, MEASURE, 10'd3}, 48, "48-bit frame");
    malformed({48'b0, 4'b1011, MEASURE, 10'd3}, 16, "sync 1011");
    malformed({48'b0, 4'b0101, SENSE_LO, 10'd3}, 16, "sync 0101");
    malformed(64'b0, 1, "1-bit frame");

    // PRODUCTION TEST
    production_test();

    // RESET DURING THE SETTLE OF A MEASURE COMMAND
    test_en   = 1'b1;
    lop       = lo_bias;
    lon       = lo_bias;
    rfp       = rf_bias;
    rfn       = rf_bias;
    force_lop = 1'b1;
    force_lon = 1'b1;
    force_rf  = 1'b1;
    send_bits({48'b0, SYNC, MEASURE, 10'd1000}, 16);
    repeat (GAP_CYCLES + 20) @(posedge clk);
    #7;
    check({sns_lo, sns_rf, bias_off, rd_if, ready} === 5'b00110, "MEASURE not settling before the reset");
    rst_n = 1'b0;
    #0.001;
    unknown_outputs += count_unknown();
    check({sns_lo, sns_rf, bias_off, rd_if, ready} === 5'b0,
          $sformatf("outputs %b 1 ps after reset in MEASURE", {sns_lo, sns_rf, bias_off, rd_if, ready}));
    repeat (3) @(negedge clk);
    check({sns_lo, sns_rf, bias_off, rd_if, ready} === 5'b0,
          $sformatf("outputs %b with reset held and the clock running", {sns_lo, sns_rf, bias_off, rd_if, ready}));
    @(posedge clk);
    #7 rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check({sns_lo, sns_rf, bias_off, rd_if, ready} === 5'b0,
          $sformatf("outputs %b after reset release", {sns_lo, sns_rf, bias_off, rd_if, ready}));
    command(SENSE_RF, 2);
    command(IDLE, 0);
    force_lop = 1'b0;
    force_lon = 1'b0;
    force_rf  = 1'b0;
    test_en   = 1'b0;

    // SUMMARY
    $display("reset_unknown_outputs = %0d", unknown_outputs);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
