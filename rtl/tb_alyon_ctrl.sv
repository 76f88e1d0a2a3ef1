`timescale 1ns/1fs
// the corner's parameter list, found through -I model
`ifndef VCO_PARAMS
`define VCO_PARAMS "alyon_vco_tt.svh"
`endif
`ifndef CORNER
`define CORNER "tt"
`endif

module tb_alyon_ctrl;

  localparam real T_REF_NS = 10.0;
  // varactor gates within 1e-4 of their final frequency (tune bench)
  localparam real T_SETTLE_NS = 75.0;
  // mid-band vctrl
  localparam real VCTRL_V = 0.85;
  // frequency match; neighbouring bands lie 5 to 8% apart
  localparam real F_TOL = 1e-3;
  // clk_p periods a frequency check, about 100 ns
  localparam int N_PERIODS = 240;

  // the corner's supply, that of its parameter file
  real vdd = 1.8;
  real vss = 0.0;
  real vctrl = VCTRL_V;
  real iref = 50e-6;

  logic clk_gen = 1'b0;
  logic clk_run = 1'b0;
  logic clk_ref, rst_n, en_req, sleep_req;
  logic [1:0] band_req;
  logic pd, en, b1, b0, ready;
  logic clk_p, clk_n;

  always #(T_REF_NS / 2) clk_gen = ~clk_gen;
  assign clk_ref = clk_run ? clk_gen : 1'bx;

  alyon_ctrl ctrl (
    .clk_ref(clk_ref), .rst_n(rst_n), .en_req(en_req), .sleep_req(sleep_req),
    .band_req(band_req), .pd(pd), .en(en), .b1(b1), .b0(b0), .ready(ready)
  );

  alyon_vco #(
`include `VCO_PARAMS
  ) dut (
    .vdd(vdd), .vss(vss), .vctrl(vctrl), .iref(iref),
    .en(en), .b1(b1), .b0(b0), .clk_p(clk_p), .clk_n(clk_n), .pd(pd)
  );

  int failures = 0;
  int reset_unknown = 0;
  int checks = 0;

  task automatic fail(input string msg);
    failures++;
    $display("FAIL %s %0.3f ns: %s", `CORNER, $realtime, msg);
  endtask

  task automatic check(input bit ok, input string msg);
    checks++;
    if (!ok) fail(msg);
  endtask

  // last enable or band change, first clock edge after it
  real t_event = 0.0;
  real t_clk = -1.0;
  bit x_watch = 1'b0;
  logic [1:0] band_prev = 2'b00;
  logic en_prev = 1'b0;
  logic pd_prev = 1'b0;

  always @(posedge en) begin
    t_event = $realtime;
    t_clk = -1.0;
  end

  always @(b1 or b0) if (en === 1'b1) t_event = $realtime;

  always @(posedge clk_p) if (en === 1'b1 && t_clk < 0.0) t_clk = $realtime;

  // ready only after start-up and settling, a set count after the event
  always @(posedge ready) begin
    real dt;
    dt = $realtime - t_event;
    check(en === 1'b1, "ready rose while disabled");
    check(dt >= dut.T_START_NS + T_SETTLE_NS,
          $sformatf("ready %0.1f ns after enable or band change, needs %0.1f",
                    dt, dut.T_START_NS + T_SETTLE_NS));
    check(t_clk >= 0.0 && $realtime - t_clk >= T_SETTLE_NS,
          "ready before the clock ran for the settling time");
    check(dt > (ctrl.READY_CYCLES - 0.5) * T_REF_NS && dt < (ctrl.READY_CYCLES + 0.5) * T_REF_NS,
          $sformatf("ready after %0.1f ns, not %0d reference cycles", dt, ctrl.READY_CYCLES));
  end

  // icarus 13 reads $isunknown of a concatenation as always true
  function automatic bit out_x();
    return (^{pd, en, b1, b0, ready}) === 1'bx;
  endfunction

  // pd and en: en rises only a wake after pd fell, pd only an edge
  // after en fell
  real t_pd_fell = 0.0;
  real t_en_fell = -1e9;
  real t_en_rose = -1e9;
  always @(pd) if (pd === 1'b0) t_pd_fell = $realtime;
  always @(negedge en) t_en_fell = $realtime;
  always @(posedge en) begin
    real dt;
    t_en_rose = $realtime;
    dt = $realtime - t_pd_fell;
    check(pd === 1'b0, "en rose while pd high");
    check(dt > ctrl.WAKE_CYCLES * T_REF_NS - 0.5 && dt >= dut.T_WAKE_NS,
          $sformatf("en rose %0.1f ns after pd fell, inside the wake count (%0d cycles) or the wake time (%0.1f ns)",
                    dt, ctrl.WAKE_CYCLES, dut.T_WAKE_NS));
  end
  always @(posedge pd)
    check(en === 1'b0 && $realtime - t_en_fell > T_REF_NS / 2,
          "pd rose while en was high, or on en's edge");

  // the model's clocks known whenever the controller's outputs are, and
  // at 0 while asleep
  always @(clk_p or clk_n) begin
    if (x_watch && !out_x() && ($isunknown(clk_p) || $isunknown(clk_n)))
      fail($sformatf("clocks %b %b unknown, pd en b1 b0 %b%b%b%b", clk_p, clk_n, pd, en, b1, b0));
    if (pd === 1'b1 && (clk_p !== 1'b0 || clk_n !== 1'b0))
      fail($sformatf("clocks %b %b while asleep", clk_p, clk_n));
  end

  // outputs 1 ns after each reference edge, also while clk_ref is unknown
  initial begin
    #(T_REF_NS / 2 + 1.0);
    forever begin
      if (x_watch && out_x()) begin
        reset_unknown++;
        if (reset_unknown <= 10)
          $display("FAIL %s %0.3f ns: unknown output, en b1 b0 ready %b%b%b%b", `CORNER, $realtime, en, b1, b0, ready);
      end
      if (!out_x()) begin
        if ({b1, b0} != band_prev && en && en_prev)
          check(!ready, "ready still high after a band change");
        if (!en) check(!ready, "ready high while disabled");
        if (pd) check(!en && clk_p === 1'b0 && clk_n === 1'b0, "en high or a clock while asleep");
        check(pd === pd_prev || en === en_prev, "pd and en changed on one edge");
        band_prev = {b1, b0};
        en_prev = en;
        pd_prev = pd;
      end
      #(T_REF_NS);
    end
  end

  function automatic real f_expect(input int band);
    return dut.freq_hz(vctrl, band, vdd);
  endfunction

  task automatic cycles(input int n);
    repeat (n) @(posedge clk_gen);
  endtask

  task automatic wait_ready(input string what);
    int n;
    n = 0;
    while (ready !== 1'b1 && n < ctrl.WAKE_CYCLES + ctrl.READY_CYCLES + 20) begin
      @(posedge clk_gen);
      n++;
    end
    #1;
    check(ready === 1'b1, {"ready never rose after ", what});
  endtask

  // frequency from clk_p edges against the selected band and the others
  task automatic check_freq(input logic [1:0] band, input string what);
    real t0, f, fe;
    check({b1, b0} === band, $sformatf("%s: band bits %b%b, requested %b", what, b1, b0, band));
    @(posedge clk_p);
    t0 = $realtime;
    repeat (N_PERIODS) @(posedge clk_p);
    f = N_PERIODS / ($realtime - t0) * 1e9;
    fe = f_expect(band);
    check(f / fe - 1.0 < F_TOL && 1.0 - f / fe < F_TOL,
          $sformatf("%s: %0.6f GHz, band %b gives %0.6f", what, f * 1e-9, band, fe * 1e-9));
    for (int b = 0; b < 4; b++)
      if (b != band)
        check(!(f / f_expect(b) - 1.0 < F_TOL && 1.0 - f / f_expect(b) < F_TOL),
              $sformatf("%s: %0.6f GHz also matches band %0d", what, f * 1e-9, b));
    check(ready === 1'b1 && {b1, b0} === band, $sformatf("%s: ready or band moved while measured", what));
  endtask

  task automatic band_step(input logic [1:0] band);
    band_req = band;
    cycles(6);
    check({b1, b0} === band && ready === 1'b0, "band not taken, or ready still high, six cycles on");
    wait_ready($sformatf("band %b", band));
    check_freq(band, $sformatf("band %b", band));
  endtask

  // held band and ready over a window of reference cycles
  task automatic hold_check(input logic [1:0] band, input int n, input string what);
    bit moved;
    moved = 1'b0;
    repeat (n) begin
      @(negedge clk_gen);
      if ({b1, b0} !== band || ready !== 1'b1) moved = 1'b1;
    end
    check(!moved, $sformatf("%s: band or ready moved", what));
  endtask

  // clocks stopped while disabled
  task automatic glitch(input logic [1:0] band, input real width_ns, input string what);
    for (int ph = 0; ph < 10; ph++) begin
      @(posedge clk_gen);
      #(ph + 0.5);
      band_req = band;
      #(width_ns);
      band_req = 2'b01;
      hold_check(2'b01, 8, $sformatf("%0.0f ns %s at phase %0d ns", width_ns, what, ph));
    end
  endtask

  task automatic check_off(input string what);
    bit ran;
    ran = 1'b0;
    cycles(2);
    fork
      begin : watch
        forever begin
          @(clk_p or clk_n);
          if (clk_p !== 1'b0 || clk_n !== 1'b0) ran = 1'b1;
        end
      end
      cycles(20);
    join_any
    disable watch;
    check(!ran && en === 1'b0 && ready === 1'b0, {what, ": clock or ready with en low"});
  endtask

  // sleep_req raised: en falls first, then pd; clocks at 0 while asleep
  task automatic go_sleep(input string what);
    int n;
    sleep_req = 1'b1;
    n = 0;
    while (pd !== 1'b1 && n < 8) begin
      @(posedge clk_gen);
      n++;
    end
    #1;
    check(pd === 1'b1 && en === 1'b0 && ready === 1'b0, {what, ": not asleep eight cycles after sleep_req"});
    check_asleep(20, what);
  endtask

  task automatic check_asleep(input int n, input string what);
    bit moved;
    moved = 1'b0;
    fork
      begin : watch
        forever begin
          @(clk_p or clk_n or pd or en or ready);
          if (clk_p !== 1'b0 || clk_n !== 1'b0 || pd !== 1'b1 || en !== 1'b0 || ready !== 1'b0) moved = 1'b1;
        end
      end
      cycles(n);
    join_any
    disable watch;
    check(!moved && clk_p === 1'b0 && clk_n === 1'b0 && pd === 1'b1,
          {what, ": a clock, en or ready while asleep, or pd fell"});
  endtask

  // sleep_req dropped: pd falls within four cycles; en, if asked, one
  // wake count later
  task automatic wake(input string what);
    int n;
    real t0;
    sleep_req = 1'b0;
    n = 0;
    while (pd !== 1'b0 && n < 4) begin
      @(posedge clk_gen);
      n++;
    end
    #1;
    check(pd === 1'b0, {what, ": pd still high four cycles after sleep_req fell"});
    t0 = t_pd_fell;
    if (en_req === 1'b1) begin
      n = 0;
      while (en !== 1'b1 && n < ctrl.WAKE_CYCLES + 4) begin
        @(posedge clk_gen);
        n++;
      end
      #1;
      check(en === 1'b1 && t_en_rose - t0 < (ctrl.WAKE_CYCLES + 1.5) * T_REF_NS,
            $sformatf("%s: en %b %0.1f ns after pd fell, the wake count is %0d cycles",
                      what, en, t_en_rose - t0, ctrl.WAKE_CYCLES));
    end
  endtask

  // a band request n cycles after pd falls; the wake then ends on it
  task automatic wake_band(input logic [1:0] band, input int n, input string what);
    sleep_req = 1'b0;
    @(negedge pd);
    cycles(n);
    #2.0;
    band_req = band;
    wait_ready(what);
    check_freq(band, what);
  endtask

  // every input unknown before and during reset, known inputs at release
  task automatic reset_x(input bit stop_clock, input bit sleep_at_release = 1'b0);
    x_watch = 1'b0;
    rst_n = 1'bx;
    en_req = 1'bx;
    sleep_req = 1'bx;
    band_req = 2'bxx;
    if (stop_clock) clk_run = 1'b0;
    #(3.0 * T_REF_NS);
    rst_n = 1'b0;
    x_watch = 1'b1;
    #(2.0 * T_REF_NS);
    clk_run = 1'b1;
    cycles(3);
    check({pd, en, b1, b0, ready} === 5'b00000, "outputs not cleared in reset");
    @(negedge clk_gen);
    en_req = 1'b0;
    sleep_req = sleep_at_release;
    band_req = 2'b00;
    rst_n = 1'b1;
    cycles(5);
    check({pd, en, b1, b0, ready} === {sleep_at_release, 4'b0000}, "outputs after reset");
  endtask

  initial begin
    vdd = dut.VDD0;
    $display("tb: corner %s, vdd %0.2f V, t_start %0.2f ns, ready after %0d cycles",
             `CORNER, vdd, dut.T_START_NS, ctrl.READY_CYCLES);

    // power-on reset
    reset_x(1'b1);

    // enable on band 00, after the wake count
    en_req = 1'b1;
    cycles(4);
    check(en === 1'b0 && pd === 1'b0, "en raised, or pd high, inside the wake count after reset");
    wait_ready("enable");
    check_freq(2'b00, "enable, band 00");

    // far steps both ways
    band_step(2'b11);
    band_step(2'b00);
    // neighbours down and up
    band_step(2'b01);
    band_step(2'b10);
    band_step(2'b11);
    band_step(2'b10);
    band_step(2'b01);

    // a request shorter than a reference cycle at every phase: not taken
    glitch(2'b10, 6.0, "band glitch");
    glitch(2'b11, 4.0, "one-bit glitch");

    // bits' skew on 01 -> 10 across an edge: never 00 or 11
    begin
      bit bad;
      bad = 1'b0;
      @(posedge clk_gen);
      #8.0;
      band_req = 2'b11;
      #3.0;
      band_req = 2'b10;
      repeat (8) begin
        @(negedge clk_gen);
        if ({b1, b0} === 2'b00 || {b1, b0} === 2'b11) bad = 1'b1;
      end
      check(!bad, "skewed request reached an intermediate band");
      wait_ready("skewed band 10");
      check_freq(2'b10, "skewed band 10");
    end

    // a request held over two edges may be taken; ready then restarts
    @(posedge clk_gen);
    #2.0;
    band_req = 2'b11;
    #15.0;
    band_req = 2'b10;
    cycles(8);
    check({b1, b0} === 2'b10, "band not back after a 15 ns request");
    wait_ready("15 ns request");
    check_freq(2'b10, "after a 15 ns request");

    // an enable glitch across an edge drops en; ready restarts
    @(posedge clk_gen);
    #7.0;
    en_req = 1'b0;
    #6.0;
    en_req = 1'b1;
    cycles(8);
    check(en === 1'b1, "en not back after an enable glitch");
    wait_ready("enable glitch");
    check_freq(2'b10, "after an enable glitch");

    // disable, band change while disabled, enable
    en_req = 1'b0;
    cycles(4);
    check(en === 1'b0 && ready === 1'b0, "en or ready high three cycles after disable");
    check_off("disabled");
    band_req = 2'b11;
    cycles(6);
    check({b1, b0} === 2'b11, "band not taken while disabled");
    en_req = 1'b1;
    cycles(4);
    check(en === 1'b1, "en not raised three cycles after en_req");
    wait_ready("enable on band 11");
    check_freq(2'b11, "enable, band 11");

    // reset in the middle of a count
    band_req = 2'b00;
    cycles(10);
    check(ready === 1'b0 && en === 1'b1, "not counting before the reset");
    reset_x(1'b0);
    check_off("after reset");
    band_req = 2'b01;
    en_req = 1'b1;
    wait_ready("enable after reset");
    check_freq(2'b01, "enable after reset, band 01");

    // sleep from active and wake on the same band
    go_sleep("sleep from active");
    wake("wake");
    wait_ready("wake");
    check_freq(2'b01, "right after a wake, band 01");

    // sleep during a band change, in both orders
    band_req = 2'b10;
    cycles(1);
    go_sleep("sleep one cycle after a band request");
    check({b1, b0} === 2'b10, "band request before sleep not taken");
    wake("wake on band 10");
    wait_ready("wake on band 10");
    check_freq(2'b10, "right after a wake, band 10");
    sleep_req = 1'b1;
    cycles(1);
    band_req = 2'b00;
    go_sleep("band request one cycle after sleep");
    check({b1, b0} === 2'b00, "band request during sleep entry not taken");
    // and while asleep
    band_req = 2'b11;
    check_asleep(8, "band request while asleep");
    check({b1, b0} === 2'b11, "band request while asleep not taken");
    wake("wake on band 11");
    wait_ready("wake on band 11");
    check_freq(2'b11, "right after a wake, band 11");

    // a band change during the wake: early in the count, with the wake,
    // and landing one edge before, on and after en's edge
    go_sleep("sleep before a wake with a band change");
    wake_band(2'b01, 100, "band 01 early in the wake");
    go_sleep("sleep");
    band_req = 2'b10;
    wake("band 10 requested with the wake");
    wait_ready("band 10 requested with the wake");
    check_freq(2'b10, "right after a wake, band 10 requested with it");
    for (int k = -1; k <= 1; k++) begin
      go_sleep("sleep");
      wake_band(k < 0 ? 2'b01 : k > 0 ? 2'b00 : 2'b11, ctrl.WAKE_CYCLES - 3 + k,
                $sformatf("band change landing %0d edges from en's", k));
    end

    // sleep_req again inside the wake count: pd rises at once, and the
    // count starts over when it falls
    go_sleep("sleep");
    sleep_req = 1'b0;
    cycles(100);
    check(pd === 1'b0 && en === 1'b0, "not waking 100 cycles after sleep_req fell");
    go_sleep("sleep_req again inside the wake count");
    wake("wake after the second sleep_req");
    wait_ready("wake after the second sleep_req");
    check_freq(band_req, "after the second sleep_req");

    // a sleep_req shorter than a cycle inside the wake count, at each phase
    for (int ph = 0; ph < 10; ph += 3) begin
      go_sleep("sleep");
      sleep_req = 1'b0;
      cycles(50);
      #(ph + 0.5);
      sleep_req = 1'b1;
      #4.0;
      sleep_req = 1'b0;
      wait_ready($sformatf("wake after a 4 ns sleep_req at phase %0d ns", ph));
      check_freq(band_req, $sformatf("after a 4 ns sleep_req at phase %0d ns", ph));
    end

    // en_req dropped inside the wake count: en stays low, then rises
    // three cycles after en_req
    go_sleep("sleep");
    en_req = 1'b0;
    wake("wake with en_req low");
    cycles(ctrl.WAKE_CYCLES + 10);
    check(en === 1'b0 && pd === 1'b0, "en raised without en_req after a wake");
    en_req = 1'b1;
    cycles(4);
    check(en === 1'b1, "en not raised three cycles after en_req, awake");
    wait_ready("en_req after a wake");
    check_freq(band_req, "en_req after a wake");

    // a sleep_req of one cycle while active: en falls and comes back
    @(negedge clk_gen);
    sleep_req = 1'b1;
    @(negedge clk_gen);
    sleep_req = 1'b0;
    cycles(2);
    #1;
    check(en === 1'b0 && ready === 1'b0 && pd === 1'b0, "en not dropped, or pd raised, by a one-cycle sleep_req");
    wait_ready("after a one-cycle sleep_req");
    check_freq(band_req, "after a one-cycle sleep_req");

    // reset in each state: active with ready, standby, asleep, waking
    check(ready === 1'b1, "not active before the reset");
    reset_x(1'b0);
    en_req = 1'b1;
    wait_ready("enable after a reset in active");
    check_freq(2'b00, "after a reset in active");

    en_req = 1'b0;
    cycles(8);
    check(en === 1'b0 && pd === 1'b0, "not in standby before the reset");
    reset_x(1'b0);
    check_off("after a reset in standby");
    en_req = 1'b1;
    wait_ready("enable after a reset in standby");
    check_freq(2'b00, "after a reset in standby");

    go_sleep("sleep before a reset");
    reset_x(1'b0, 1'b1);
    check_asleep(10, "asleep after a reset with sleep_req high");
    reset_x(1'b0, 1'b0);
    check(pd === 1'b0, "asleep after a reset with sleep_req low");
    en_req = 1'b1;
    wait_ready("enable after a reset in sleep");
    check_freq(2'b00, "after a reset in sleep");

    go_sleep("sleep before a reset in the wake");
    sleep_req = 1'b0;
    cycles(150);
    check(pd === 1'b0 && en === 1'b0, "not waking before the reset");
    reset_x(1'b0);
    en_req = 1'b1;
    band_req = 2'b10;
    wait_ready("enable after a reset in the wake");
    check_freq(2'b10, "after a reset in the wake");

    // disable and sleep at the end
    en_req = 1'b0;
    cycles(4);
    check_off("final disable");
    go_sleep("final sleep");

    $display("tb: corner %s, checks %0d, failures %0d, reset_unknown %0d",
             `CORNER, checks, failures, reset_unknown);
    $finish;
  end

  // watchdog
  initial begin
    #400us;
    $display("FAIL %s %0.3f ns: watchdog, the bench did not finish", `CORNER, $realtime);
    $fatal(1);
  end

endmodule
