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
  parameter real IREF_MIN_A = 25e-6
) (
  input  real  vdd,
  input  real  vss,
  input  real  vctrl,
  input  real  iref,
  input  logic en,
  input  logic b1,
  input  logic b0,
  output logic clk_p,
  output logic clk_n
);

  localparam real PI = 3.14159265358979;

  function automatic real seg(input real v, input real von, input real w);
    return 1.0 / (1.0 + $exp(-(v - von) / w));
  endfunction

  // tank capacitance per side, F
  function automatic real c_tank(input real v, input integer band);
    real s1, s2, s3, s4;
    s1 = seg(v, VON_S1, W_S1);
    s2 = seg(v, VON_S2, W_S2);
    s3 = seg(v, VON_S3, W_S3);
    s4 = seg(v, VON_S4, W_S4);
    case (band)
      0: return 1e-12 * (C0_B0_PF + DC_B0_S1_PF * s1 + DC_B0_S2_PF * s2 + DC_B0_S3_PF * s3 + DC_B0_S4_PF * s4);
      1: return 1e-12 * (C0_B1_PF + DC_B1_S1_PF * s1 + DC_B1_S2_PF * s2 + DC_B1_S3_PF * s3 + DC_B1_S4_PF * s4);
      2: return 1e-12 * (C0_B2_PF + DC_B2_S1_PF * s1 + DC_B2_S2_PF * s2 + DC_B2_S3_PF * s3 + DC_B2_S4_PF * s4);
      default: return 1e-12 * (C0_B3_PF + DC_B3_S1_PF * s1 + DC_B3_S2_PF * s2 + DC_B3_S3_PF * s3 + DC_B3_S4_PF * s4);
    endcase
  endfunction

  function automatic real kpush(input integer band);
    case (band)
      0: return 1e6 * KPUSH_B0_MHZ_V;
      1: return 1e6 * KPUSH_B1_MHZ_V;
      2: return 1e6 * KPUSH_B2_MHZ_V;
      default: return 1e6 * KPUSH_B3_MHZ_V;
    endcase
  endfunction

  // f = 1 / (2 pi sqrt(L C / 2)): L across the two sides, C on each
  function automatic real freq_hz(input real v, input integer band, input real supply);
    return 1.0 / (2.0 * PI * $sqrt(1e-9 * L_NH * c_tank(v, band) / 2.0))
           + kpush(band) * (supply - VDD0);
  endfunction

  wire runs = (en === 1'b1) && (iref >= IREF_MIN_A);

  // envelope 1 - exp(-t / tau), 0.9 at T_START_NS; the buffers switch
  // from there on, so the clocks start then
  real t_on = 0.0, t_next, env = 0.0;
  integer gen = 0, g;

  always @(runs) begin
    gen = gen + 1;
    t_on = $realtime;
    clk_p = 1'b0;
    clk_n = 1'b0;
    env = 0.0;
  end

  initial begin
    clk_p = 1'b0;
    clk_n = 1'b0;
    forever begin
      wait (runs);
      g = gen;
      if (t_on + T_START_NS * 1e6 > $realtime) #(t_on + T_START_NS * 1e6 - $realtime);
      t_next = $realtime;
      while (gen == g) begin
        env = 1.0 - $exp(-$ln(10.0) * ($realtime - t_on) / (T_START_NS * 1e6));
        clk_p = ~clk_p;
        clk_n = ~clk_p;
        t_next = t_next + 0.5e15 / freq_hz(vctrl, {b1, b0}, vdd - vss);
        #(t_next - $realtime);
      end
    end
  end

endmodule
