`timescale 1fs/1fs
// defaults: the tt file rounded; each corner's file overrides them all
module alyon_vco #(
  parameter real L_NH = 2.0,            // tank inductor, differential
  // fixed capacitance per side of each band b = {b1,b0}, pF; 0 is the highest band
  parameter real C0_B0_PF = 3.305,
  parameter real C0_B1_PF = 3.846,
  parameter real C0_B2_PF = 4.398,
  parameter real C0_B3_PF = 4.949,
  // varactor segments: turn-on voltage and width of each logistic step, V
  parameter real VON_S1 = 0.413, W_S1 = 0.124,
  parameter real VON_S2 = 0.599, W_S2 = 0.177,
  parameter real VON_S3 = 1.060, W_S3 = 0.173,
  parameter real VON_S4 = 1.296, W_S4 = 0.134,
  // capacitance each segment adds per side once on, by band, pF
  parameter real DC_B0_S1_PF = 0.127, DC_B0_S2_PF = 0.324, DC_B0_S3_PF = 0.348, DC_B0_S4_PF = 0.116,
  parameter real DC_B1_S1_PF = 0.151, DC_B1_S2_PF = 0.299, DC_B1_S3_PF = 0.376, DC_B1_S4_PF = 0.106,
  parameter real DC_B2_S1_PF = 0.170, DC_B2_S2_PF = 0.277, DC_B2_S3_PF = 0.400, DC_B2_S4_PF = 0.097,
  parameter real DC_B3_S1_PF = 0.193, DC_B3_S2_PF = 0.251, DC_B3_S3_PF = 0.426, DC_B3_S4_PF = 0.088,
  // pushing df/dVDD at vctrl 0.8 V by band, MHz/V, about the fit's supply VDD0
  parameter real VDD0 = 1.8,
  parameter real KPUSH_B0_MHZ_V = -16.7,
  parameter real KPUSH_B1_MHZ_V = -13.5,
  parameter real KPUSH_B2_MHZ_V = -11.0,
  parameter real KPUSH_B3_MHZ_V = -8.7,
  // enable to 90% of final amplitude
  parameter real T_START_NS = 6.70,
  // vctrl pin capacitance at 1 MHz, greatest over vctrl; stated, not loaded
  parameter real C_IN_PF = 25.5,
  // below this iref sink, A, the model stops: half the 50 uA input
  // requirement, a model choice and not a simulated threshold
  parameter real IREF_MIN_A = 25e-6,
  // below this supply the model stops; a model choice, under the
  // 1.71 v corners
  parameter real VDD_MIN_V = 1.6,
  // pd falling to a valid frequency: the wake_time row's limit
  parameter real T_WAKE_NS = 1000.0
) (
  input  real  vdd,
  input  real  vss,
  input  real  vctrl,
  input  real  iref,
  input  logic en,
  input  logic b1,
  input  logic b0,
  output logic clk_p,
  output logic clk_n,
  input  logic pd
);

  localparam real PI = 3.14159265358979;
  localparam real FS_PER_NS = 1e6;
  // delays round to whole fs
  localparam real TOL_FS = 0.5;

  function automatic real seg(input real v, input real von, input real w);
    return 1.0 / (1.0 + $exp(-(v - von) / w));
  endfunction

  // tank capacitance per side, F
  function automatic real c_tank(input real v, input logic [1:0] band);
    real s1, s2, s3, s4;
    s1 = seg(v, VON_S1, W_S1);
    s2 = seg(v, VON_S2, W_S2);
    s3 = seg(v, VON_S3, W_S3);
    s4 = seg(v, VON_S4, W_S4);
    case (band)
      2'd0: return 1e-12 * (C0_B0_PF + DC_B0_S1_PF * s1 + DC_B0_S2_PF * s2 + DC_B0_S3_PF * s3 + DC_B0_S4_PF * s4);
      2'd1: return 1e-12 * (C0_B1_PF + DC_B1_S1_PF * s1 + DC_B1_S2_PF * s2 + DC_B1_S3_PF * s3 + DC_B1_S4_PF * s4);
      2'd2: return 1e-12 * (C0_B2_PF + DC_B2_S1_PF * s1 + DC_B2_S2_PF * s2 + DC_B2_S3_PF * s3 + DC_B2_S4_PF * s4);
      default: return 1e-12 * (C0_B3_PF + DC_B3_S1_PF * s1 + DC_B3_S2_PF * s2 + DC_B3_S3_PF * s3 + DC_B3_S4_PF * s4);
    endcase
  endfunction

  function automatic real kpush(input logic [1:0] band);
    case (band)
      2'd0: return 1e6 * KPUSH_B0_MHZ_V;
      2'd1: return 1e6 * KPUSH_B1_MHZ_V;
      2'd2: return 1e6 * KPUSH_B2_MHZ_V;
      default: return 1e6 * KPUSH_B3_MHZ_V;
    endcase
  endfunction

  // f = 1 / (2 pi sqrt(L C / 2)): L across the two sides, C on each
  function automatic real freq_hz(input real v, input logic [1:0] band, input real supply);
    return 1.0 / (2.0 * PI * $sqrt(1e-9 * L_NH * c_tank(v, band) / 2.0))
           + kpush(band) * (supply - VDD0);
  endfunction

  function automatic real later(input real a, input real b);
    return a > b ? a : b;
  endfunction

  // parameter checks
  initial begin
    if (!(L_NH > 0.0 && T_START_NS > 0.0 && T_WAKE_NS >= 0.0 && C_IN_PF >= 0.0
          && IREF_MIN_A > 0.0 && VDD_MIN_V > 0.0))
      $fatal(1, "alyon_vco: a parameter out of range");
  end

  // bias: pd low, supply and reference sink in range, since t_bias
  // go: bias, en high and a known band, since t_go
  // valid frequency from t_awake = t_bias + T_WAKE_NS
  // first rising edge at t_start = max(t_go, t_awake) + T_START_NS,
  // where the envelope 1 - exp(-t / tau) is 0.9
  logic bias, go, bias_was, go_was, known, running, phase;
  real now, t_bias, t_go, t_awake, t_start, t_next, t_due;

  // next edge: half a period of the present band, vctrl and supply
  task automatic edge_step();
    phase = ~phase;
    clk_p = phase;
    clk_n = ~phase;
    t_next = t_next + 0.5e15 / freq_hz(vctrl, {b1, b0}, vdd - vss);
  endtask

  // one process owns the clocks, so no enable races an edge
  initial begin
    bias_was = 1'b0;
    go_was = 1'b0;
    running = 1'b0;
    phase = 1'b0;
    t_bias = 0.0;
    t_go = 0.0;
    t_next = 0.0;
    forever begin
      now = $realtime;
      known = !($isunknown(pd) || $isunknown(en) || $isunknown(b1) || $isunknown(b0));
      bias = (pd === 1'b0) && (vdd - vss >= VDD_MIN_V) && (iref >= IREF_MIN_A);
      go = bias && known && (en === 1'b1);
      if (bias && !bias_was) t_bias = now;
      if (go && !go_was) t_go = now;
      bias_was = bias;
      go_was = go;
      t_awake = t_bias + T_WAKE_NS * FS_PER_NS;
      t_start = later(t_go, t_awake) + T_START_NS * FS_PER_NS;
      t_due = -1.0;
      if (pd === 1'b1 || (bias && known && en === 1'b0)) begin
        // power-down, standby
        running = 1'b0;
        clk_p = 1'b0;
        clk_n = 1'b0;
      end else if (!go || now < t_awake - TOL_FS) begin
        // unknown or out-of-range input, waking
        running = 1'b0;
        clk_p = 1'bx;
        clk_n = 1'bx;
        if (go) t_due = t_awake;
      end else if (now < t_start - TOL_FS) begin
        // starting
        running = 1'b0;
        clk_p = 1'b0;
        clk_n = 1'b0;
        t_due = t_start;
      end else begin
        if (!running) begin
          running = 1'b1;
          phase = 1'b0;
          t_next = t_start;
        end
        if (now >= t_next - TOL_FS) edge_step();
      end
      // edges, the wake or the start, until an input changes; verilator
      // cannot see that every delay here exceeds TOL_FS
      /* verilator lint_off ZERODLY */
      if (running)
        fork
          forever begin
            #(t_next - $realtime);
            edge_step();
          end
          @(pd, en, b1, b0, vdd, vss, iref);
        join_any
      else if (t_due > now)
        fork
          #(t_due - now);
          @(pd, en, b1, b0, vdd, vss, iref);
        join_any
      else
        @(pd, en, b1, b0, vdd, vss, iref);
      /* verilator lint_on ZERODLY */
      disable fork;
    end
  end

endmodule
