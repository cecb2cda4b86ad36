module wattkin_model #(
  parameter real N = 4.0,
  parameter real R_OUT = 0.69e6,
  parameter real R_CTS = 20e3,
  parameter real M = 2.0,
  parameter real A_OTA = 500.0,
  parameter real V_BALANCE = 0.45,
  parameter real I_SINK_REF = 1e-6,
  parameter real V_GATE_REF = 0.45,
  parameter real N_SINK = 1.4,
  parameter real TEMP_C = 27.0,
  parameter real I_REG = 0.2e-6,
  parameter real P_LOSS = 0.8e-6,
  parameter real VREF = 0.4,
  parameter real DIVIDER = 1.0 / 3.0
) (
  input  real  vin,
  input  real  iload,
  input  logic regulate,
  output real  vout,
  output real  i_well,
  output real  v_gate,
  output real  p_in,
  output real  efficiency,
  output real  a_cl,
  output logic fast_limit,
  output logic in_regulation
);

  localparam real K_BOLTZMANN = 1.380649e-23;
  localparam real Q_ELECTRON = 1.602176634e-19;
  localparam real V_T = K_BOLTZMANN * (TEMP_C + 273.15) / Q_ELECTRON;
  localparam real FC = N / R_OUT;
  localparam real V_TARG = VREF / DIVIDER;
  localparam int BISECTIONS = 60;
  // reported in place of A_cl when the sink carries no current and the loop is open
  localparam real A_CL_OPEN = 1e12;

  function automatic real gate_of(real v);
    return V_BALANCE + A_OTA * (DIVIDER * v - VREF);
  endfunction

  function automatic real sink_of(real v, bit on);
    return on ? I_SINK_REF * $exp((gate_of(v) - V_GATE_REF) / (N_SINK * V_T)) : 0.0;
  endfunction

  function automatic real ssl(real v_in, real i_d, real i_out);
    return (N + 1) * (v_in - R_CTS * i_d) - N * (i_d + i_out) / FC;
  endfunction

  function automatic real fsl(real v_in, real i_d, real i_out);
    return (N + 1) * (v_in - R_CTS * (2 * i_d + i_out));
  endfunction

  // far above the target the sink law overflows, so inf and NaN must both land on the floor
  function automatic real pump(real v_in, real i_d, real i_out);
    real v;
    v = (fsl(v_in, i_d, i_out) < ssl(v_in, i_d, i_out)) ? fsl(v_in, i_d, i_out)
                                                       : ssl(v_in, i_d, i_out);
    return (v > 0.0) ? v : 0.0;
  endfunction

  // the residual falls with v, so a fixed count of halvings finds the root
  function automatic real solve_vout(real v_in, real i_out, bit on);
    real lo, hi, mid;
    lo = 0.0;
    hi = ((N + 1) * v_in > 0.0) ? (N + 1) * v_in : 0.0;
    for (int k = 0; k < BISECTIONS; k++) begin
      mid = 0.5 * (lo + hi);
      if (pump(v_in, M * sink_of(mid, on), i_out) - mid > 0.0) lo = mid;
      else hi = mid;
    end
    return 0.5 * (lo + hi);
  endfunction

  always @* begin
    bit on, unknown;
    real i_out, i_sink, v_ssl, v_fsl, g, loop, headroom;

    on = (regulate === 1'b1);
    unknown = (regulate !== 1'b0 && regulate !== 1'b1) || vin != vin || iload != iload;
    i_out = on ? iload + I_REG : iload;

    // operating point
    vout = solve_vout(vin, i_out, on);
    v_gate = gate_of(vout);
    i_sink = sink_of(vout, on);
    i_well = M * i_sink;
    v_ssl = ssl(vin, i_well, i_out);
    v_fsl = fsl(vin, i_well, i_out);

    // power
    p_in = (N + 1) * vin * (i_out + i_well) + P_LOSS;
    efficiency = (iload > 0.0) ? vout * iload / p_in : 0.0;

    // closed-loop gain
    g = A_OTA * DIVIDER * i_sink / (N_SINK * V_T) * M;
    loop = g * ((N + 1) * R_CTS + R_OUT) * V_TARG;
    headroom = (N + 1) * vin - iload * R_OUT;
    a_cl = (loop * A_CL_OPEN > headroom && loop * A_CL_OPEN > -headroom)
           ? 1.0 + headroom / loop : A_CL_OPEN;

    // flags
    fast_limit = unknown ? 1'bx : v_fsl < v_ssl;
    in_regulation = unknown ? 1'bx : vout >= 0.95 * V_TARG && vout <= 1.05 * V_TARG;
  end

endmodule
