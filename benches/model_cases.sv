`timescale 1ns/1fs
// the corner's parameter list, found through -I model
`ifndef VCO_PARAMS
`define VCO_PARAMS "alyon_vco_tt.svh"
`endif
`ifndef CORNER
`define CORNER "tt"
`endif

module model_cases;

  real vdd, vss, vctrl, iref;
  logic pd, en, b1, b0;
  logic clk_p, clk_n;

  alyon_vco #(
`include `VCO_PARAMS
  ) dut (.*);

  // after an input change
  localparam real T_REACT_NS = 0.001;
  // a level held this long
  localparam real T_HOLD_NS = 200.0;
  // clk_p periods timed from an enable
  localparam int N_PERIODS = 200;
  // mean period against the equation
  localparam real F_TOL = 1e-6;

  int cases = 0;
  int failed = 0;
  string name;
  int misses;

  task automatic start_case(input string what);
    name = what;
    misses = 0;
    cases++;
  endtask

  task automatic miss(input string msg);
    if (misses == 0) failed++;
    misses++;
    $display("FAIL %s model case %s: %s", `CORNER, name, msg);
  endtask

  task automatic end_case(input string answer);
    if (misses == 0) $display("model case %s: %s, pass", name, answer);
  endtask

  // clk_p changes: time and value; a wake-up that finds the old value
  // was a change and back at one instant
  int n_changes = 0;
  int n_back = 0;
  int n_rec = 0;
  real t_rec[0:1023];
  logic v_rec[0:1023];
  logic last_p = 1'bx;
  always @(clk_p) begin
    if (clk_p === last_p) n_back++;
    last_p = clk_p;
    n_changes++;
    if (n_rec < 1024) begin
      t_rec[n_rec] = $realtime;
      v_rec[n_rec] = clk_p;
      n_rec++;
    end
  end
  int n_changes_n = 0;
  always @(clk_n) n_changes_n++;

  function automatic real period_ns();
    return 1e9 / dut.freq_hz(vctrl, {b1, b0}, vdd - vss);
  endfunction

  // both clocks at v, unchanged for t_ns
  task automatic hold(input logic v, input real t_ns, input string what);
    int n0, m0;
    #(T_REACT_NS);
    n0 = n_changes;
    m0 = n_changes_n;
    if (!(clk_p === v && clk_n === v))
      miss($sformatf("%s: clocks %b %b, not %b", what, clk_p, clk_n, v));
    #(t_ns);
    if (n_changes != n0 || n_changes_n != m0 || !(clk_p === v && clk_n === v))
      miss($sformatf("%s: clocks moved or left %b over %0.0f ns", what, v, t_ns));
  endtask

  task automatic hold_to(input logic v, input real t_end, input string what);
    hold(v, t_end - $realtime - T_REACT_NS, what);
  endtask

  // clk_p's changes from now: the first a rise at t_first, then every
  // high and low time at least a quarter period, the mean period the
  // equation's, clk_n its complement
  task automatic timed_start(input real t_first, input string what);
    real p, tmin, tsum;
    int n0;
    n_rec = 0;
    n0 = n_back;
    p = period_ns();
    #(t_first - $realtime + (N_PERIODS + 1) * p);
    if (n_rec < 2 * N_PERIODS) begin
      miss($sformatf("%s: %0d clk_p changes, fewer than %0d", what, n_rec, 2 * N_PERIODS));
      return;
    end
    if (v_rec[0] !== 1'b1 || t_rec[0] - t_first > 1e-5 || t_first - t_rec[0] > 1e-5)
      miss($sformatf("%s: first change to %b at %0.6f ns, not a rise at %0.6f ns",
                     what, v_rec[0], t_rec[0], t_first));
    tmin = 1e9;
    for (int k = 1; k < n_rec; k++) begin
      if (t_rec[k] - t_rec[k - 1] < tmin) tmin = t_rec[k] - t_rec[k - 1];
      if (v_rec[k] !== ~v_rec[k - 1]) miss($sformatf("%s: change %0d to %b", what, k, v_rec[k]));
    end
    if (tmin < p / 4.0)
      miss($sformatf("%s: a clk_p level of %0.6f ns, under a quarter period (%0.6f ns)", what, tmin, p / 4.0));
    if (n_back != n0)
      miss($sformatf("%s: %0d zero-width clk_p pulses", what, n_back - n0));
    tsum = (t_rec[2 * N_PERIODS] - t_rec[0]) / N_PERIODS;
    if (tsum / p - 1.0 > F_TOL || 1.0 - tsum / p > F_TOL)
      miss($sformatf("%s: mean period %0.6f ns, the equation gives %0.6f", what, tsum, p));
    if (clk_n !== ~clk_p) miss($sformatf("%s: clk_n %b with clk_p %b", what, clk_n, clk_p));
  endtask

  // awake standby: pd low past the wake, en low, inputs in range
  task automatic standby();
    pd = 1'b0;
    en = 1'b0;
    {b1, b0} = 2'b01;
    vdd = dut.VDD0;
    vss = 0.0;
    vctrl = 0.85;
    iref = 50e-6;
    #(dut.T_WAKE_NS + 10.0);
  endtask

  task automatic running();
    standby();
    en = 1'b1;
    #(dut.T_START_NS + 10.0);
  endtask

  task automatic asleep();
    running();
    en = 1'b0;
    #10.0;
    pd = 1'b1;
    #10.0;
  endtask

  initial begin
    real t0;
    $display("model cases: corner %s, t_start %0.2f ns, t_wake %0.1f ns", `CORNER, dut.T_START_NS, dut.T_WAKE_NS);

    start_case("pd 1 while running");
    running();
    pd = 1'b1;
    hold(1'b0, T_HOLD_NS, "pd 1");
    end_case("0");

    // every other input wild, 5 ns each
    start_case("pd 1, every other input wild");
    asleep();
    begin
      logic wild [0:3];
      real vdds [0:2];
      int n0, m0;
      wild = '{1'b1, 1'bx, 1'bz, 1'b0};
      vdds = '{0.0, 1.5, 1.8};
      n0 = n_changes;
      m0 = n_changes_n;
      if (!(clk_p === 1'b0 && clk_n === 1'b0)) miss("clocks not 0 asleep");
      for (int e = 0; e < 4; e++)
        for (int b = 0; b < 4; b++)
          for (int i = 0; i < 2; i++)
            for (int s = 0; s < 3; s++) begin
              en = wild[e];
              b1 = wild[b];
              b0 = wild[3 - b];
              iref = i ? 50e-6 : 0.0;
              vdd = vdds[s];
              #5.0;
              if (!(clk_p === 1'b0 && clk_n === 1'b0))
                miss($sformatf("en %b b1 b0 %b%b iref %0.0e vdd %0.1f: clocks %b %b",
                               en, b1, b0, iref, vdd, clk_p, clk_n));
            end
      if (n_changes != n0 || n_changes_n != m0) miss("clocks moved");
    end
    end_case("0");

    // the pll may remove its reference sink in sleep
    start_case("pd 1, iref 0, then pd 0 and iref back");
    asleep();
    iref = 0.0;
    hold(1'b0, 1000.0, "sink removed");
    t0 = $realtime;
    pd = 1'b0;
    #100.0;
    iref = 50e-6;
    en = 1'b1;
    t0 = $realtime + dut.T_WAKE_NS;
    hold_to(1'bx, t0 - 1.0, "waking from the sink's return");
    #2.0;
    hold_to(1'b0, t0 + dut.T_START_NS - 1.0, "starting");
    timed_start(t0 + dut.T_START_NS, "after the wake");
    end_case("0, x while waking, then a clock");

    start_case("pd x while running");
    running();
    pd = 1'bx;
    hold(1'bx, T_HOLD_NS, "pd x");
    end_case("x");

    start_case("pd z in standby");
    standby();
    pd = 1'bz;
    hold(1'bx, T_HOLD_NS, "pd z");
    end_case("x");

    start_case("en x while running");
    running();
    en = 1'bx;
    hold(1'bx, T_HOLD_NS, "en x");
    end_case("x");

    start_case("en z in standby");
    standby();
    en = 1'bz;
    hold(1'bx, T_HOLD_NS, "en z");
    end_case("x");

    start_case("b1 x while running");
    running();
    b1 = 1'bx;
    hold(1'bx, T_HOLD_NS, "b1 x");
    end_case("x");

    start_case("b0 z in standby");
    standby();
    b0 = 1'bz;
    hold(1'bx, T_HOLD_NS, "b0 z");
    end_case("x");

    start_case("vdd 0 while running");
    running();
    vdd = 0.0;
    hold(1'bx, T_HOLD_NS, "vdd 0");
    end_case("x");

    start_case("vdd 1.5 V while running");
    running();
    vdd = 1.5;
    hold(1'bx, T_HOLD_NS, "vdd 1.5 V");
    end_case("x");

    start_case("vdd 1.5 V in standby");
    standby();
    vdd = 1.5;
    hold(1'bx, T_HOLD_NS, "vdd 1.5 V");
    end_case("x");

    start_case("iref 0 while running");
    running();
    iref = 0.0;
    hold(1'bx, T_HOLD_NS, "iref 0");
    end_case("x");

    start_case("standby");
    standby();
    hold(1'b0, T_HOLD_NS, "standby");
    end_case("0");

    // pd falls at t0, en at t0 + 500 ns
    start_case("en before the wake time");
    asleep();
    t0 = $realtime;
    pd = 1'b0;
    hold(1'b0, 500.0 - 2.0 * T_REACT_NS, "waking, en low");
    en = 1'b1;
    hold_to(1'bx, t0 + dut.T_WAKE_NS - 1.0, "waking, en high");
    #2.0;
    hold_to(1'b0, t0 + dut.T_WAKE_NS + dut.T_START_NS - 1.0, "starting");
    timed_start(t0 + dut.T_WAKE_NS + dut.T_START_NS, "after the wake");
    end_case("x until the wake time, then start-up");

    start_case("en after the wake time");
    asleep();
    pd = 1'b0;
    #(dut.T_WAKE_NS + 100.0);
    t0 = $realtime;
    en = 1'b1;
    timed_start(t0 + dut.T_START_NS, "enable");
    end_case("start-up from en");

    // pd high for 400 ns inside the wake: the wake counts from its fall
    start_case("pd pulse during the wake");
    asleep();
    pd = 1'b0;
    #500.0;
    pd = 1'b1;
    #400.0;
    t0 = $realtime;
    pd = 1'b0;
    #(dut.T_WAKE_NS - 100.0);
    en = 1'b1;
    hold_to(1'bx, t0 + dut.T_WAKE_NS - 1.0, "waking from the second fall");
    #2.0;
    hold_to(1'b0, t0 + dut.T_WAKE_NS + dut.T_START_NS - 1.0, "starting");
    timed_start(t0 + dut.T_WAKE_NS + dut.T_START_NS, "after the wake");
    end_case("x until the wake from the last fall, then start-up");

    start_case("no zero-width edge, enable from standby");
    standby();
    t0 = $realtime;
    en = 1'b1;
    timed_start(t0 + dut.T_START_NS, "enable");
    end_case("levels of at least a quarter period");

    // en falls in a high phase, then in a low phase, and rises again
    for (int ph = 0; ph < 2; ph++) begin
      start_case($sformatf("no zero-width edge, enable after a stop with clk_p %0d", 1 - ph));
      running();
      @(posedge clk_p);
      #(period_ns() * (0.25 + 0.5 * ph));
      en = 1'b0;
      hold(1'b0, 20.0, "stopped");
      t0 = $realtime;
      en = 1'b1;
      timed_start(t0 + dut.T_START_NS, "enable");
      end_case("levels of at least a quarter period");
    end

    $display("model cases: corner %s, run %0d, failed %0d", `CORNER, cases, failed);
    $finish;
  end

  // watchdog
  initial begin
    #200us;
    $display("FAIL %s %0.3f ns: watchdog, the model cases did not finish", `CORNER, $realtime);
    $fatal(1);
  end

endmodule
