// Timed real-number model of the field-doubler mixer with its test taps.
`timescale 1ps/1ps

module field_doubler #(
  // Defaults are the tt values of the extracted core from the model bench (runs/model_tt.txt).
  parameter real STEP_PS             = 10.0,      // model time step
  parameter real VDD_NOMINAL         = 1.2,       // V

  // PORTS AND MATCHES
  parameter real RF_MATCH_GAIN       = 1.985,     // differential RF gate voltage over available source voltage, 905 MHz
  parameter real LO_MATCH_GAIN       = 1.04,      // LO gate offset over available source voltage, 450 MHz

  // RF STAGE
  // Differential transconductance of the RF NMOS pair with the LO gates at bias+x and bias-x.
  parameter real GM_REST             = 3.7053e-5, // A/V at x = 0
  parameter real GM_X2               = 0.01578,   // A/V per V^2, the LO curvature
  parameter real GM_X4               = -0.01599,  // A/V per V^4
  parameter real GM3_REST            = -0.003779, // A/V^3, cubic term at x = 0
  parameter real GM3_X2              = -0.1456,   // A/V^3 per V^2
  parameter real GM3_X4              = 0.504,     // A/V^3 per V^4

  // IF NODES AND BUFFER
  parameter real IF_RESISTANCE       = 4590.0,    // differential, real part of the 5 MHz admittance
  parameter real IF_CAPACITANCE      = 1.9463e-12, // differential, imaginary part of the 5 MHz admittance
  parameter real IF_COMMON_MODE      = 1.04,      // V, mixer IF nodes
  parameter real BUFFER_GAIN         = 0.7227,    // IF output over IF node voltage into 2 kohm and 2 pF, 5 MHz
  parameter real OUT_COMMON_MODE     = 0.3159,    // V, buffer outputs

  // 2F_LO LEAKAGE
  parameter real COM_PER_X2          = 0.8496,    // COM swing at 2f_LO per V^2 of LO gate offset
  parameter real LEAK_COUPLING       = 0.009815,  // 900 MHz voltage across one RF source leg over the COM swing
  parameter real LEAK_PHASE_CORNER   = 50.0e6,    // Hz, high-pass that takes the DC part out of x^2

  // SUPPLY COUPLING
  // The nominal mixer is symmetric, so the differential part is the common-mode transfer times a
  // mismatch factor (rms over fixed kit mismatch draws, see the model bench).
  parameter real SUPPLY_CM_GAIN      = 0.953,     // IF output common mode over VDD ripple, 2 MHz
  parameter real SUPPLY_CM_TO_DIFF   = 0.008578,  // differential over common-mode output, 2 MHz

  // TEST MODE, DC
  parameter real LO_BIAS             = 0.3495,    // V, LO gate level with the pins floating
  parameter real LO_LINE_RESISTANCE  = 3319.0,    // bias line ahead of the gate resistors (switch, filter, replica)
  parameter real LO_GATE_RESISTANCE  = 4979.0,    // rppd from the bias end to one LO gate
  parameter real RF_BIAS             = 0.7735,    // V, RF gate level with the pins floating
  // DC gain from the RF gates to the IF nodes with the LO gates forced at bias+x and bias-x
  parameter real TEST_GAIN_REST      = 0.8093,    // V/V at x = 0
  parameter real TEST_GAIN_X2        = 79.79,     // V/V per V^2
  parameter real TEST_GAIN_X4        = -204.6     // V/V per V^4
) (
  input  real  rfp,         // V, open-circuit voltage of the RF source leg or the tester's forced level
  input  real  rfn,
  input  real  lop,         // V, as rfp for the LO port
  input  real  lon,
  input  real  vdd,
  input  logic force_rf,    // tester holds both RF pins at rfp and rfn
  input  logic force_lop,   // tester holds LOP at lop
  input  logic force_lon,   // tester holds LON at lon
  input  logic test_en,
  input  logic sns_lo,
  input  logic sns_rf,
  input  logic bias_off_in,
  input  logic rd_if,
  output real  ifp,
  output real  ifn,
  output real  atbp,
  output real  atbn,
  output real  lop_current, // A, from the tester into LOP
  output real  lon_current,
  output real  rf_leak      // V, 2f_LO voltage across each RF source leg
);

  localparam real PI = 3.14159265358979;
  localparam real STEP_S = STEP_PS * 1.0e-12;

  // TEST CONTROL GATING
  // TEST_EN low forces every control low, whatever the controller holds.
  logic lo_tap, rf_tap, if_tap, bias_off;

  assign lo_tap   = test_en === 1'b1 && sns_lo === 1'b1;
  assign rf_tap   = test_en === 1'b1 && sns_rf === 1'b1;
  assign if_tap   = test_en === 1'b1 && rd_if === 1'b1;
  assign bias_off = test_en === 1'b1 && bias_off_in === 1'b1;

  function automatic real transconductance(input real x);
    return GM_REST + GM_X2 * x**2 + GM_X4 * x**4;
  endfunction

  function automatic real test_gain(input real x);
    return TEST_GAIN_REST + TEST_GAIN_X2 * x**2 + TEST_GAIN_X4 * x**4;
  endfunction

  function automatic real cubic(input real x);
    return GM3_REST + GM3_X2 * x**2 + GM3_X4 * x**4;
  endfunction

  // GATE BIAS NETWORK, DC
  // The LO bias line feeds both gate resistors from one bias end. A forced pin draws current through
  // its gate resistor and the line, a released pin sits at the bias end. With BIAS_OFF the gates
  // keep the last level that reached them.
  real logp = LO_BIAS, logn = LO_BIAS, rfgp = RF_BIAS, rfgn = RF_BIAS;
  real lo_bias_end;

  always_comb begin
    real conductance, current_sum;
    if (bias_off) begin
      lo_bias_end = LO_BIAS;
      lop_current = 0.0;
      lon_current = 0.0;
    end else begin
      conductance = 1.0 / LO_LINE_RESISTANCE;
      current_sum = LO_BIAS / LO_LINE_RESISTANCE;
      if (force_lop) begin
        conductance += 1.0 / LO_GATE_RESISTANCE;
        current_sum += lop / LO_GATE_RESISTANCE;
      end
      if (force_lon) begin
        conductance += 1.0 / LO_GATE_RESISTANCE;
        current_sum += lon / LO_GATE_RESISTANCE;
      end
      lo_bias_end = current_sum / conductance;
      lop_current = force_lop ? (lop - lo_bias_end) / LO_GATE_RESISTANCE : 0.0;
      lon_current = force_lon ? (lon - lo_bias_end) / LO_GATE_RESISTANCE : 0.0;
    end
    if (force_lop)      logp = lop;
    else if (!bias_off) logp = lo_bias_end;
    if (force_lon)      logn = lon;
    else if (!bias_off) logn = lo_bias_end;
    if (force_rf) begin
      rfgp = rfp;
      rfgn = rfn;
    end else if (!bias_off) begin
      rfgp = RF_BIAS;
      rfgn = RF_BIAS;
    end
  end

  // TEST BUS, DC
  real if_test_diff;

  always_comb begin
    if_test_diff = test_gain((logp - logn) / 2.0) * (rfgp - rfgn);
    if (lo_tap) begin
      atbp = logp;
      atbn = logn;
    end else if (rf_tap) begin
      atbp = rfgp;
      atbn = rfgn;
    end else if (if_tap) begin
      atbp = IF_COMMON_MODE + if_test_diff / 2.0;
      atbn = IF_COMMON_MODE - if_test_diff / 2.0;
    end else begin
      atbp = 0.0;
      atbn = 0.0;
    end
  end

  // SIGNAL PATH, TIMED
  // v_gate is the differential RF gate voltage and x the LO gate offset. The RF pair's current is
  // gm(x) v + gm3(x) v^3, and the IF node pair is its differential R parallel C.
  real v_gate, x, current, v_ifm, v_out;
  real x2_filtered, com_swing, ripple;
  real if_decay, leak_decay;

  initial begin
    v_ifm       = 0.0;
    x2_filtered = 0.0;
    if_decay    = $exp(-STEP_S / (IF_RESISTANCE * IF_CAPACITANCE));
    leak_decay  = $exp(-2.0 * PI * LEAK_PHASE_CORNER * STEP_S);
  end

  always #(STEP_PS) begin
    v_gate  = RF_MATCH_GAIN * (rfp - rfn) / 2.0;
    x       = LO_MATCH_GAIN * (lop - lon) / 2.0;
    current = transconductance(x) * v_gate + cubic(x) * v_gate**3;
    v_ifm   = current * IF_RESISTANCE + (v_ifm - current * IF_RESISTANCE) * if_decay;

    // 2f_LO at COM, which is x^2 without its mean
    x2_filtered = x**2 + (x2_filtered - x**2) * leak_decay;
    com_swing   = COM_PER_X2 * (x**2 - x2_filtered);
    rf_leak     = LEAK_COUPLING * com_swing;

    ripple = vdd - VDD_NOMINAL;
    v_out  = BUFFER_GAIN * v_ifm + SUPPLY_CM_GAIN * SUPPLY_CM_TO_DIFF * ripple;
    ifp    = OUT_COMMON_MODE + SUPPLY_CM_GAIN * ripple + v_out / 2.0;
    ifn    = OUT_COMMON_MODE + SUPPLY_CM_GAIN * ripple - v_out / 2.0;
  end

endmodule
