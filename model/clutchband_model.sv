// Real-number model of the clutchband filter, updated at every clock edge from the charge on each summing node.
`timescale 1ns/1ps

module clutchband_model (
  input  real        vin,
  input  logic       clk, pd, rst_hp, rst_lp, leak_connect, leak_clear, preset,
  input  logic [3:0] hp_sel, lp_sel,
  output real        vmid, vout, sar_sample,
  output logic       bias_ok
);

  // PARAMETERS
  // Written by model/run_model.py from the parameter JSON into the compile directory.
  `include "clutchband_model_params.svh"

  localparam real PI = 3.141592653589793;
  localparam real A0 = 10.0 ** (OTA_DC_GAIN_DB / 20.0);
  localparam real HALF_PERIOD_S = 0.5 / F_CLK_HZ;
  localparam int  SOLVER_STEPS = 40;
  localparam real NEWTON_DONE_V = 1e-8;
  localparam real HOLD_SKIP_V = 1e-12;
  localparam int  PRESET_STEPS = 6;
  localparam int  SAR_CLOCKS = 22;

  // STATE
  // Voltages are differential. Charges are normalised to Cf (gain stage), B (integrator 1) and
  // D (integrator 2), and are taken in the sign of the output, so each summing node reads
  // charge = C_fb * (sum + vo) + C_ground * sum with the OTA giving vo = f(sum + offset).
  real  charge_mid, charge_leak;
  real  v1, charge_1, charge_2;
  real  unsettled_1, unsettled_2;                // output left to settle after the last step
  real  sample_g, sample_a, sample_c, sample_f;   // left plates of G, A, C, F
  int   sar_count;
  int      pd_changes = 0;
  realtime pd_low_since = 0.0;
  logic active;

  initial begin
    bias_ok = 1'b0;
    clear_state();
  end

  // OTA
  // Static transfer vo = vsat * tanh(A0 * vid / vsat), and its inverse.
  function automatic real ota_input(input real output_voltage);
    real ratio;
    ratio = output_voltage / OTA_VSAT_V;
    if (ratio > 0.999999999) ratio = 0.999999999;
    if (ratio < -0.999999999) ratio = -0.999999999;
    return OTA_VSAT_V / A0 * $atanh(ratio);
  endfunction

  // Static output of an OTA whose input is drive - beta * vo. The root is bracketed by the
  // rails, so a Newton step that leaves the bracket is replaced by bisection. Newton converges
  // quadratically here, so a step below NEWTON_DONE_V leaves an error far below a picovolt.
  function automatic real close_loop(input real drive, input real beta);
    real vo, low, high, shape, error, change;
    low = -OTA_VSAT_V;
    high = OTA_VSAT_V;
    vo = A0 * drive / (1.0 + A0 * beta);
    if (vo <= low || vo >= high) vo = 0.0;
    for (int step = 0; step < SOLVER_STEPS; step++) begin
      shape = $tanh(A0 * (drive - beta * vo) / OTA_VSAT_V);
      error = vo - OTA_VSAT_V * shape;
      if (error > 0.0) high = vo;
      else low = vo;
      change = error / (1.0 + beta * A0 * (1.0 - shape * shape));
      vo -= change;
      if (vo <= low || vo >= high) vo = 0.5 * (low + high);
      else if (change > -NEWTON_DONE_V && change < NEWTON_DONE_V) break;
    end
    return vo;
  endfunction

  // Finite GBW: a half period leaves exp(-2 pi beta GBW T/2) of the step still to go.
  function automatic real settle(input real target, input real previous, input real beta);
    return target + (previous - target) * $exp(-2.0 * PI * beta * OTA_GBW_HZ * HALF_PERIOD_S);
  endfunction

  // GAIN STAGE
  // A leak event (leak_connect high through this p1) is taken whole at the end of p1. Between
  // events every unit's top plate is held on its output, so the array joins the summing node with
  // Cl empty and Cpt at the output's voltage, and leaves with the charge the loop has given it,
  // which the following hold returns to the output.
  task automatic gain_stage_step(input logic leak_event);
    real leak, parasitic, feedback, total, node, beta, summing;
    leak = cl_over_cf(hp_sel);
    parasitic = CPT_OVER_CL * leak;

    if (rst_hp !== 1'b0) begin
      vmid = settle(close_loop(VOS1_V, 1.0), vmid, 1.0);
      charge_mid = -CIN_OVER_CF * (vmid + vin) - CSUM_OVER_CF * vmid;
      charge_leak = 0.0;
    end else begin
      feedback = 1.0;
      total = 1.0 + CIN_OVER_CF + CSUM_OVER_CF;
      node = charge_mid + CIN_OVER_CF * vin;
      if (leak_event) begin
        charge_leak = -parasitic * vmid;
        feedback += leak;
        total += leak + parasitic;
        node += charge_leak;
      end
      beta = feedback / total;
      vmid = settle(close_loop(node / total + VOS1_V, beta), vmid, beta);
      if (leak_event) begin
        summing = (node - feedback * vmid) / total;
        charge_mid += charge_leak;
        charge_leak = leak * (summing + vmid) + parasitic * summing;
        charge_mid -= charge_leak;
      end
    end
  endtask

  // INTEGRATORS
  // In a transfer the branch capacitors (branch, in units of the integrating capacitor) bring
  // the injected charge onto the summing node and leave it carrying the summing-node voltage. A
  // hold phase is the same step with no branch. Each integrator has its own tasks, without inout
  // arguments, because Verilator 5 mishandles real variables passed to a task by inout.
  task automatic integrator_1_step(input real injected, input real branch);
    real total, node, target;
    total = 1.0 + branch + CSUM1_OVER_B;
    node = charge_1 + injected;
    target = close_loop(node / total + VOS2_V, 1.0 / total);
    v1 = settle(target, v1, 1.0 / total);
    unsettled_1 = v1 - target;
    charge_1 = node - branch * (node - v1) / total;
  endtask

  task automatic integrator_2_step(input real injected, input real branch);
    real total, node, target;
    total = 1.0 + branch + CSUM2_OVER_D;
    node = charge_2 + injected;
    target = close_loop(node / total + VOS3_V, 1.0 / total);
    vout = settle(target, vout, 1.0 / total);
    unsettled_2 = vout - target;
    charge_2 = node - branch * (node - vout) / total;
  endtask

  // Integrating capacitor shorted: the OTA in unity feedback.
  task automatic integrator_1_reset;
    real target;
    target = close_loop(VOS2_V, 1.0);
    v1 = settle(target, v1, 1.0);
    unsettled_1 = v1 - target;
    charge_1 = -CSUM1_OVER_B * v1;
  endtask

  task automatic integrator_2_reset;
    real target;
    target = close_loop(VOS3_V, 1.0);
    vout = settle(target, vout, 1.0);
    unsettled_2 = vout - target;
    charge_2 = -CSUM2_OVER_D * vout;
  endtask

  task automatic integrator_1_transfer;
    real g, a;
    g = g_over_b(lp_sel);
    a = a_over_b(lp_sel);
    if (rst_lp !== 1'b0) integrator_1_reset();
    else integrator_1_step(g * sample_g - a * sample_a, g + a);
  endtask

  task automatic integrator_2_transfer;
    real c, f;
    c = c_over_d(lp_sel);
    f = f_over_d(lp_sel);
    if (rst_lp !== 1'b0) integrator_2_reset();
    else integrator_2_step(c * sample_c - f * sample_f, c + f);
  endtask

  // A hold phase would move an output that its transfer left within HOLD_SKIP_V of settled by
  // less than that, so the step is skipped, which saves a third of the run time at the usual GBW.
  task automatic integrator_1_hold;
    if (rst_lp !== 1'b0) integrator_1_reset();
    else if (unsettled_1 > HOLD_SKIP_V || unsettled_1 < -HOLD_SKIP_V) integrator_1_step(0.0, 0.0);
  endtask

  task automatic integrator_2_hold;
    if (rst_lp !== 1'b0) integrator_2_reset();
    else if (unsettled_2 > HOLD_SKIP_V || unsettled_2 < -HOLD_SKIP_V) integrator_2_step(0.0, 0.0);
  endtask

  // POWER-DOWN AND PRESET
  task automatic clear_state;
    vmid = 0.0;
    vout = 0.0;
    v1 = 0.0;
    sar_sample = 0.0;
    charge_mid = 0.0;
    charge_leak = 0.0;
    charge_1 = 0.0;
    charge_2 = 0.0;
    unsettled_1 = 0.0;
    unsettled_2 = 0.0;
    sample_g = 0.0;
    sample_a = 0.0;
    sample_c = 0.0;
    sample_f = 0.0;
    sar_count = 0;
  endtask

  // RUN equilibrium at the present codes and input. The gain stage sits where a leak event
  // carries no net charge, (Cl + Cpt)*(sum + vmid) = 0, which is the state that reset leaves.
  // Each integrator sits where its transfer brings no net charge.
  task automatic preset_state;
    real summing, summing_1, summing_2, g, a, c, f;
    vmid = close_loop(VOS1_V, 1.0);
    summing = ota_input(vmid) - VOS1_V;
    charge_mid = CIN_OVER_CF * (summing - vin) + (summing + vmid) + CSUM_OVER_CF * summing;
    charge_leak = 0.0;

    g = g_over_b(lp_sel);
    a = a_over_b(lp_sel);
    c = c_over_d(lp_sel);
    f = f_over_d(lp_sel);
    if (a > 0.0 && c > 0.0) begin
      vout = (g * vmid + (g + a) * VOS2_V) / a;
      v1 = (f * vout - (c + f) * VOS3_V) / c;
      repeat (PRESET_STEPS) begin
        summing_1 = ota_input(v1) - VOS2_V;
        vout = (g * vmid - (g + a) * summing_1) / a;
        summing_2 = ota_input(vout) - VOS3_V;
        v1 = (f * vout + (c + f) * summing_2) / c;
      end
    end else begin
      v1 = close_loop(VOS2_V, 1.0);
      vout = close_loop(VOS3_V, 1.0);
    end
    charge_1 = (1.0 + CSUM1_OVER_B) * (ota_input(v1) - VOS2_V) + v1;
    charge_2 = (1.0 + CSUM2_OVER_D) * (ota_input(vout) - VOS3_V) + vout;
    unsettled_1 = 0.0;
    unsettled_2 = 0.0;
    sample_g = vmid;
    sample_a = vout;
    sample_c = v1;
    sample_f = vout;
  endtask

  // BIAS START-UP
  // The OTAs run only once bias_ok is high, so a reset released early shows at the output. The
  // timer restarts from the latest fall of pd if pd moved while it ran, and a pd tied low starts
  // it at time 0.
  assign active = (pd === 1'b0) && bias_ok;

  always @(pd) begin
    pd_changes++;
    if (pd === 1'b0) pd_low_since = $realtime;
    else begin
      bias_ok = 1'b0;
      clear_state();
    end
  end

  always begin : bias_start
    int changes;
    realtime remaining;
    wait (pd === 1'b0);
    changes = pd_changes;
    remaining = pd_low_since + BIAS_START_US * 1000.0 - $realtime;
    #(remaining > 0.0 ? remaining : 0.0);
    if (pd_changes == changes) begin
      bias_ok = 1'b1;
      wait (pd !== 1'b0);
    end
  end

  // END OF P1
  // Inputs are taken as they stood through the half period that the edge ends.
  always @(negedge clk)
    if (!active) clear_state();
    else if (preset === 1'b1) preset_state();
    else begin
      gain_stage_step(leak_connect === 1'b1);
      integrator_2_transfer();
      integrator_1_hold();
      sample_g = vmid;
      sample_a = vout;
    end

  // END OF P2
  always @(posedge clk)
    if (!active) clear_state();
    else begin
      if (preset === 1'b1) preset_state();
      else begin
        gain_stage_step(1'b0);
        integrator_1_transfer();
        integrator_2_hold();
        sample_c = v1;
        sample_f = vout;
      end

      // SAR sample, every 22nd clock
      sar_count = (sar_count == SAR_CLOCKS - 1) ? 0 : sar_count + 1;
      if (sar_count == 0) sar_sample = vout;
    end

endmodule
