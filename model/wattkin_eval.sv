module wattkin_eval #(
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
);

  import wattkin_checks::*;

  real vin, iload;
  logic regulate;
  real vout, i_well, v_gate, p_in, efficiency, a_cl;
  logic fast_limit, in_regulation;

  wattkin_model #(
    .N(N), .R_OUT(R_OUT), .R_CTS(R_CTS), .M(M), .A_OTA(A_OTA), .V_BALANCE(V_BALANCE),
    .I_SINK_REF(I_SINK_REF), .V_GATE_REF(V_GATE_REF), .N_SINK(N_SINK), .TEMP_C(TEMP_C),
    .I_REG(I_REG), .P_LOSS(P_LOSS), .VREF(VREF), .DIVIDER(DIVIDER)
  ) model (.*);

  initial begin
    string points_name, out_name, line, word;
    int points, out, fields, code, line_number, written;
    real vin_read, iload_read;

    // files
    if (!$value$plusargs("points=%s", points_name)) $fatal(1, "no +points=FILE given");
    if (!$value$plusargs("out=%s", out_name)) $fatal(1, "no +out=FILE given");
    points = $fopen(points_name, "r");
    if (points == 0) $fatal(1, "cannot open points file %s", points_name);
    out = $fopen(out_name, "w");
    if (out == 0) $fatal(1, "cannot open output file %s", out_name);

    // one point a line
    line_number = 0;
    written = 0;
    while ($fgets(line, points)) begin
      line_number++;
      if ($sscanf(line, "%s", word) < 1) continue;
      fields = $sscanf(line, "%f %f %d %s", vin_read, iload_read, code, word);
      if (fields != 3 || (code != 0 && code != 1) || !finite(vin_read) || !finite(iload_read))
        $fatal(1, "%s line %0d: expected vin, iload and regulate (0 or 1)", points_name, line_number);

      vin = vin_read;
      iload = iload_read;
      regulate = code[0];
      #1;

      if (!finite(vout) || !finite(i_well) || !finite(v_gate) || !finite(p_in)
          || !finite(efficiency) || !finite(a_cl) || !known(fast_limit) || !known(in_regulation))
        $fatal(1, "%s line %0d: the model gave a non-finite or unknown output", points_name, line_number);
      $fdisplay(out, "%.9e %.9e %0d %.9e %.9e %.9e %.9e %.9e %.9e %0d %0d", vin, iload, code,
                vout, i_well, v_gate, p_in, efficiency, a_cl, fast_limit, in_regulation);
      written++;
    end

    if (written == 0) $fatal(1, "no points in %s", points_name);
    $fclose(points);
    $fclose(out);
    $finish;
  end

endmodule
