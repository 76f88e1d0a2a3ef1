`timescale 1ns/1ps
// clk_ref is the pll's reference at 100 mhz: 2.4 ghz over an integer
// divider of 24
module alyon_ctrl #(
  // worst start-up t90 8.52 ns (ss_hot) plus about 75 ns for the varactor
  // gates (8-11 ns time constant) to bring the frequency within 1e-4:
  // 84 ns, twice that is 168 ns; 20 cycles is 200 ns at 100 mhz
  parameter int READY_CYCLES = 20,
  // wake count: 1.5 us, the wake_time row's 1.0 us limit and half again;
  // the slowest corner wakes in 0.40 us (ss_hot, wake bench)
  parameter int WAKE_CYCLES = 150
) (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       en_req,
  input  logic       sleep_req,
  input  logic [1:0] band_req,
  output logic       pd,
  output logic       en,
  output logic       b1,
  output logic       b0,
  output logic       ready
);

  // one count: the wake, then ready
  localparam int N  = WAKE_CYCLES > READY_CYCLES ? WAKE_CYCLES : READY_CYCLES;
  localparam int CW = $clog2(N + 1);

  // two-flop synchronisers
  logic       en_s1, en_s2;
  logic       sleep_s1, sleep_s2;
  logic [1:0] band_s1, band_s2;
  // band stability stage
  logic [1:0] band_s3;
  logic [1:0] band;
  // reset released, first stage
  logic       rel_s1;
  // wake count done since pd fell
  logic       awake;
  logic [CW-1:0] cnt;

  // a band request is taken once two successive synchronised samples agree,
  // so a request shorter than one reference cycle, or the bits' skew on a
  // two-bit change, never reaches b1 b0
  logic band_chg;
  assign band_chg = (band_s2 == band_s3) && (band_s3 != band);

  // ready restarts on enable, disable and every band change
  logic restart;
  assign restart = !(en_s2 && en) || band_chg;

  // released reset moves only the first synchroniser stages
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      en_s1    <= 1'b0;
      en_s2    <= 1'b0;
      sleep_s1 <= 1'b0;
      sleep_s2 <= 1'b0;
      rel_s1   <= 1'b0;
      band_s1  <= 2'b00;
      band_s2  <= 2'b00;
      band_s3  <= 2'b00;
      band     <= 2'b00;
    end else begin
      en_s1    <= en_req;
      en_s2    <= en_s1;
      sleep_s1 <= sleep_req;
      sleep_s2 <= sleep_s1;
      rel_s1   <= 1'b1;
      band_s1  <= band_req;
      band_s2  <= band_s1;
      band_s3  <= band_s2;
      if (band_chg) band <= band_s3;
    end
  end

  // reset gives standby, pd low: a pll sleeps only when sleep_req asks;
  // the wake count follows reset too; it covers a wake from power-down,
  // not the ladder's slower settling after a power-up with pd low
  // sleep: en falls, then pd on a later edge
  // wake: pd falls, the wake count, en as asked, the ready count
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      pd    <= 1'b0;
      awake <= 1'b0;
      en    <= 1'b0;
      ready <= 1'b0;
      cnt   <= '0;
    end else if (sleep_s2) begin
      en    <= 1'b0;
      ready <= 1'b0;
      cnt   <= '0;
      if (!en) begin
        pd    <= 1'b1;
        awake <= 1'b0;
      end
    end else if (pd) begin
      pd <= 1'b0;
    end else if (!awake) begin
      if (rel_s1) begin
        cnt   <= cnt + 1'b1;
        awake <= (cnt == CW'(WAKE_CYCLES - 1));
      end
    end else begin
      en <= en_s2;
      if (restart) begin
        cnt   <= '0;
        ready <= 1'b0;
      end else if (!ready) begin
        cnt   <= cnt + 1'b1;
        ready <= (cnt == CW'(READY_CYCLES - 1));
      end
    end
  end

  assign b1 = band[1];
  assign b0 = band[0];

endmodule
