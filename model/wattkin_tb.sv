module wattkin_tb;

  import wattkin_checks::*;

  localparam real A_CL_OPEN = 1e12;

  real vin, iload;
  logic regulate;
  real vout, i_well, v_gate, p_in, efficiency, a_cl;
  logic fast_limit, in_regulation;
  real fast_vout, fast_i_well, fast_v_gate, fast_p_in, fast_efficiency, fast_a_cl;
  logic fast_fast_limit, fast_in_regulation;
  int passed, failed;

  wattkin_model dut (.*);

  // a switching frequency high enough that R_OUT falls below (N+1) R_CTS
  wattkin_model #(.R_OUT(50e3)) dut_fast (
    .vin, .iload, .regulate,
    .vout(fast_vout), .i_well(fast_i_well), .v_gate(fast_v_gate), .p_in(fast_p_in),
    .efficiency(fast_efficiency), .a_cl(fast_a_cl), .fast_limit(fast_fast_limit),
    .in_regulation(fast_in_regulation)
  );

  task automatic check(string name, bit ok, string detail);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  task automatic check_near(string name, real got, real want, real tolerance);
    check(name, got >= want - tolerance && got <= want + tolerance,
          $sformatf("%.6e, expected %.6e within %.1e", got, want, tolerance));
  endtask

  task automatic check_bit(string name, logic got, logic want);
    check(name, got === want, $sformatf("%b, expected %b", got, want));
  endtask

  task automatic apply(real vin_next, real iload_next, logic regulate_next);
    vin = vin_next;
    iload = iload_next;
    regulate = regulate_next;
    #1;
  endtask

  task automatic check_known(string name);
    check(name, known(fast_limit) && known(in_regulation) && known(fast_fast_limit)
          && known(fast_in_regulation), "x or z on a logic output");
    check(name, finite(vout) && finite(i_well) && finite(v_gate) && finite(p_in)
          && finite(efficiency) && finite(a_cl), "non-finite real output");
    check(name, finite(fast_vout) && finite(fast_i_well) && finite(fast_v_gate) && finite(fast_p_in)
          && finite(fast_efficiency) && finite(fast_a_cl), "non-finite real output, fast pump");
  endtask

  initial begin
    passed = 0;
    failed = 0;

    // power-up with unknown inputs
    // an undriven real reads 0.0, so the unknown inputs are given as NaN to stand out
    vin = $bitstoreal(64'h7ff8_0000_0000_0000);
    iload = vin;
    regulate = 1'bx;
    #1;
    check_bit("unknown inputs give an unknown flag", in_regulation, 1'bx);

    // power-up ramp, 10 mV steps
    for (int step = 0; step <= 50; step++) begin
      apply(0.01 * step, 1e-6, 1'b1);
      check_known($sformatf("power-up at vin %.2f", vin));
    end
    // 5*0.5 - 0.69e6*1.2e-6 = 1.672 V open, so the loop holds 1.2 V at the top of the ramp
    check_near("power-up end vout", vout, 1.2, 1e-3);
    check_bit("power-up end in_regulation", in_regulation, 1'b1);

    // pump alone, slow-switching limit
    // vout = 5*0.45 - 0.69e6*1.2e-6 = 1.422 V, fast limit 5*(0.45 - 20e3*1.2e-6) = 2.13 V
    // p_in = 5*0.45*1.2e-6 + 0.8e-6 = 3.5 uW, efficiency = 1.422*1.2e-6/3.5e-6 = 0.48754
    apply(0.45, 1.2e-6, 1'b0);
    check_near("pump alone vout", vout, 1.422, 1e-6);
    check_near("pump alone i_well", i_well, 0.0, 1e-15);
    check_near("pump alone p_in", p_in, 3.5e-6, 1e-12);
    check_near("pump alone efficiency", efficiency, 0.48754, 1e-4);
    check_near("pump alone a_cl", a_cl, A_CL_OPEN, 1.0);
    check_bit("pump alone fast_limit", fast_limit, 1'b0);
    check_bit("pump alone in_regulation", in_regulation, 1'b0);

    // pump alone, no load
    // vout = 5*0.5 = 2.5 V, p_in = P_LOSS, efficiency 0
    apply(0.5, 0.0, 1'b0);
    check_near("no load vout", vout, 2.5, 1e-6);
    check_near("no load p_in", p_in, 0.8e-6, 1e-12);
    check_near("no load efficiency", efficiency, 0.0, 1e-12);

    // pump alone, fast-switching limit
    // R_OUT 50 kohm: slow 5*0.5 - 50e3*1e-6 = 2.45 V, fast 5*(0.5 - 20e3*1e-6) = 2.40 V binds
    // R_OUT 0.69 Mohm: slow 2.5 - 0.69 = 1.81 V binds
    apply(0.5, 1e-6, 1'b0);
    check_near("fast pump alone vout", fast_vout, 2.40, 1e-6);
    check_bit("fast pump alone fast_limit", fast_fast_limit, 1'b1);
    check_near("slow pump alone vout", vout, 1.81, 1e-6);
    check_bit("slow pump alone fast_limit", fast_limit, 1'b0);

    // regulated, vin 0.5 V, 1 uA
    // I_OUT = 1.2 uA, I_D = (5*0.5 - 1.2 - 0.69e6*1.2e-6)/(5*20e3 + 0.69e6) = 0.472/0.79e6 = 0.5975 uA
    // v_gate = 0.45 + 1.4*25.865e-3*ln(0.5975/2) = 0.4063 V
    // p_in = 5*0.5*(1.2e-6 + 0.5975e-6) + 0.8e-6 = 5.294 uW, efficiency = 1.2e-6/5.294e-6 = 0.2267
    // G = 0.2987e-6/(1.4*25.865e-3) = 8.250 uS, g = 500/3*8.250e-6*2 = 2.750 mS
    // a_cl - 1 = (2.5 - 0.69)/(2.750e-3*0.79e6*1.2) = 6.943e-4
    apply(0.5, 1e-6, 1'b1);
    check_near("regulated 0.5 V vout", vout, 1.2, 1e-3);
    check_near("regulated 0.5 V i_well", i_well, 0.5975e-6, 5e-9);
    check_near("regulated 0.5 V v_gate", v_gate, 0.4063, 1e-3);
    check_near("regulated 0.5 V p_in", p_in, 5.294e-6, 0.01e-6);
    check_near("regulated 0.5 V efficiency", efficiency, 0.2267, 1e-3);
    check_near("regulated 0.5 V a_cl - 1", a_cl - 1.0, 6.943e-4, 1e-5);
    check_bit("regulated 0.5 V fast_limit", fast_limit, 1'b0);
    check_bit("regulated 0.5 V in_regulation", in_regulation, 1'b1);

    // regulated in the fast-switching limit, R_OUT 50 kohm
    // 5*(0.5 - 20e3*(2*I_D + 1.2e-6)) = 1.2 gives I_D = (2.38 - 1.2)/200e3 = 5.90 uA
    // the slow limit there is 2.44 - 150e3*5.90e-6 = 1.555 V, above the fast one
    check_near("fast regulated vout", fast_vout, 1.2, 1e-3);
    check_near("fast regulated i_well", fast_i_well, 5.90e-6, 0.02e-6);
    check_bit("fast regulated fast_limit", fast_fast_limit, 1'b1);
    check_bit("fast regulated in_regulation", fast_in_regulation, 1'b1);

    // regulated, vin 0.45 V, 1 uA
    // I_D = (2.25 - 1.2 - 0.828)/0.79e6 = 0.2810 uA
    apply(0.45, 1e-6, 1'b1);
    check_near("regulated 0.45 V vout", vout, 1.2, 1e-3);
    check_near("regulated 0.45 V i_well", i_well, 0.2810e-6, 5e-9);

    // regulated, vin 0.6 V, no load
    // I_OUT = I_REG = 0.2 uA, I_D = (3.0 - 1.2 - 0.138)/0.79e6 = 2.1038 uA, efficiency 0
    apply(0.6, 0.0, 1'b1);
    check_near("regulated no load vout", vout, 1.2, 1e-3);
    check_near("regulated no load i_well", i_well, 2.1038e-6, 5e-9);
    check_near("regulated no load efficiency", efficiency, 0.0, 1e-12);

    // regulated, overloaded
    // 2.25 - 0.69e6*2.2e-6 = 0.732 V, far below the target, so the sink is off and the loop open
    apply(0.45, 2e-6, 1'b1);
    check_near("overloaded vout", vout, 0.732, 1e-6);
    check_near("overloaded i_well", i_well, 0.0, 1e-15);
    check_near("overloaded a_cl", a_cl, A_CL_OPEN, 1.0);
    check_bit("overloaded in_regulation", in_regulation, 1'b0);
    check_known("overloaded outputs");

    if (failed > 0) $fatal(1, "FAIL %0d of %0d checks", failed, passed + failed);
    $display("PASS %0d checks", passed);
    $finish;
  end

endmodule
