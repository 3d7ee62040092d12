`timescale 1ns / 1ps

module fujel_seq_tb;

  localparam real PERIOD = 40.0;
  localparam int SETTLE_CYCLES = 16;
  localparam int HOLD_CYCLES = 100;
  localparam real ILOAD = 10e-6;
  localparam real VOUT_LOW = 4.80;
  localparam real VOUT_HIGH = 5.20;
  localparam real VOUT_DISCHARGED = 0.1;
  localparam real WAKE_LIMIT = 10_000.0;
  localparam int MESSAGES = 30;

  // pins
  logic clk_in = 1'b0;
  logic clk_run = 1'b1;
  logic en;
  logic rst_n;
  real vdd = 1.8;
  real vref = 1.2;
  real iload = ILOAD;

  // macro nets
  logic clk, clk_en, dis_on, div_en, comp_en, ready, busy, above;
  real vout;

  always #(PERIOD / 2) if (clk_run) clk_in = ~clk_in;

  // pin gate, resting high while closed
  assign clk = (rst_n && (en || busy)) ? clk_in : 1'b1;

  fujel_seq sequencer (
    .clk    (clk),
    .en     (en),
    .rst_n  (rst_n),
    .above  (above),
    .clk_en (clk_en),
    .dis_on (dis_on),
    .div_en (div_en),
    .comp_en(comp_en),
    .ready  (ready),
    .busy   (busy)
  );

  fujel_analog analog (
    .vdd    (vdd),
    .vref   (vref),
    .iload  (iload),
    .clk    (clk),
    .clk_en (clk_en),
    .dis_on (dis_on),
    .div_en (div_en),
    .comp_en(comp_en),
    .vout   (vout),
    .above  (above)
  );

  // failure count
  int failures = 0;
  int checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= MESSAGES) $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // edges of the gated clock and event records
  int edges = 0;
  int edges_release = -1, edges_comp_en = -1, edges_clk_en = -1, edges_power_down = -1, edges_busy_fall = -1;
  int busy_falls = 0;
  int trips = 0;
  realtime t_release = -1, t_comp_en = -1, t_clk_en = -1, t_above = -1, t_ready = -1;
  realtime t_regulation = -1;
  real vout_release = 0.0, vout_clk_en = 0.0;

  always @(posedge clk) edges++;

  always @(posedge comp_en) begin
    t_comp_en = $realtime;
    edges_comp_en = edges;
  end

  always @(posedge clk_en) begin
    t_clk_en = $realtime;
    edges_clk_en = edges;
    vout_clk_en = vout;
    check(comp_en && div_en && !dis_on, "bias and divider on, discharge off, as clk_en rises");
    if (above === 1'b1 && t_above < 0) t_above = $realtime;
  end

  always @(posedge above) begin
    trips++;
    if (clk_en && t_above < 0) t_above = $realtime;
  end

  always @(posedge ready) t_ready = $realtime;

  always @(vout) if (t_release >= 0 && t_regulation < 0 && vout >= VOUT_LOW) t_regulation = $realtime;

  // outputs fall only in power-down
  always @(negedge clk_en) check(!(en && rst_n), "clk_en falls only in power-down");
  always @(negedge comp_en) check(!(en && rst_n), "comp_en falls only in power-down");
  always @(negedge ready) check(!(en && rst_n), "READY falls only in power-down");
  always @(posedge dis_on) if ($realtime > PERIOD) check(!(en && rst_n), "dis_on rises only in power-down");

  always @(negedge busy) begin
    busy_falls++;
    edges_busy_fall = edges;
    check(!comp_en, "busy falls only after power-down");
  end

  // the divider opens only on a discharged output, so vfb cannot float up to VOUT
  always @(negedge div_en)
    check(vout < VOUT_DISCHARGED, $sformatf("VOUT %0.3f V below 0.1 V as the divider opens", vout));

  // state rules, sampled in the middle of every high phase
  initial begin
    #(0.75 * PERIOD);
    forever begin
      // $isunknown of a concatenation returns 1 in Icarus 13, so the reduction carries the x
      check((^{clk_en, dis_on, div_en, comp_en, ready, busy, above}) !== 1'bx,
            $sformatf("outputs known (clk_en dis_on div_en comp_en ready busy above = %b)",
                      {clk_en, dis_on, div_en, comp_en, ready, busy, above}));
      check(!clk_en || (comp_en && div_en && !dis_on), "clk_en only with bias and divider on");
      check(comp_en == !dis_on, "comp_en and dis_on opposite");
      check(!comp_en || div_en, "divider on while the comparator is on");
      check(!ready || clk_en, "READY only with clk_en");
      check((en && rst_n) || (!clk_en && !comp_en && !ready && dis_on), "power-down state while EN or RST_N is low");
      #PERIOD;
    end
  end

  // at most one transfer follows a trip, so VOUT must not rise from the second falling clock edge on
  int trip_edges = 0;
  real vout_stopped = 0.0;
  bit trip_failed = 0;

  always @(posedge above) begin
    trip_edges = 0;
    trip_failed = 0;
  end

  always @(negedge clk) if (above && clk_en) begin
    trip_edges++;
    if (trip_edges == 2) vout_stopped = vout;
    else if (trip_edges > 2 && !trip_failed && vout > vout_stopped + 1e-3) begin
      trip_failed = 1;
      check(0, $sformatf("VOUT rose from %0.4f to %0.4f V while above was high", vout_stopped, vout));
    end
  end

  // steps, each keeping the stimulus 10 ns after a falling edge of CLK
  task automatic cycles(input int count);
    #(count * PERIOD);
  endtask

  task automatic arm_wake();
    t_release = $realtime;
    edges_release = edges;
    t_comp_en = -1;
    t_clk_en = -1;
    t_above = -1;
    t_ready = -1;
    t_regulation = -1;
    edges_comp_en = -1;
    edges_clk_en = -1;
    vout_release = vout;
  endtask

  // release, settle count, READY and regulation
  // release_edges counts the synchroniser stages and the awake register
  task automatic wake_up(input string name, input int release_edges);
    int waited;

    for (waited = 0; waited < WAKE_LIMIT / PERIOD && !(ready && t_regulation >= 0); waited++) cycles(1);

    check(t_comp_en >= t_release && edges_comp_en - edges_release == release_edges,
          $sformatf("%s: comp_en %0d clock edges after the release (%0d seen)", name, release_edges,
                    edges_comp_en - edges_release));
    check(t_clk_en > t_comp_en && edges_clk_en - edges_comp_en == SETTLE_CYCLES,
          $sformatf("%s: clk_en %0d clock edges after comp_en (%0d seen)", name, SETTLE_CYCLES,
                    edges_clk_en - edges_comp_en));
    check(vout_clk_en <= vout_release + 0.01,
          $sformatf("%s: VOUT %0.3f V held until clk_en (%0.3f V at release)", name, vout_clk_en, vout_release));
    check(ready === 1'b1, $sformatf("%s: READY within 10 us", name));
    check(t_above >= t_clk_en && t_ready >= t_above && t_ready <= t_above + 3 * PERIOD + 2.0,
          $sformatf("%s: READY within 3 cycles of the first above after clk_en", name));
    check(t_regulation >= 0 && t_regulation - t_release <= WAKE_LIMIT,
          $sformatf("%s: VOUT at 4.80 V within 10 us", name));
    $display("%s: comp_en %0.1f, clk_en %0.1f, above %0.1f, READY %0.1f, VOUT at 4.80 V %0.1f ns after the release",
             name, t_comp_en - t_release, t_clk_en - t_release, t_above - t_release, t_ready - t_release,
             t_regulation - t_release);
  endtask

  // skip regulation for a number of cycles, then the mean of the last microsecond
  task automatic regulate(input string name, input int count);
    int first_trip;
    real sum;
    int samples;

    first_trip = trips;
    cycles(count - 25);
    sum = 0.0;
    for (samples = 0; samples < 1000; samples++) begin
      sum += vout;
      #1;
    end

    check(trips - first_trip >= 2, $sformatf("%s: comparator trips in regulation (%0d)", name, trips - first_trip));
    check(clk_en && ready, $sformatf("%s: clk_en and READY held in regulation", name));
    check(sum / samples >= VOUT_LOW && sum / samples <= VOUT_HIGH,
          $sformatf("%s: mean VOUT %0.3f V within 4.80 to 5.20 V", name, sum / samples));
    $display("%s: %0d trips, mean VOUT %0.4f V over the last microsecond", name, trips - first_trip, sum / samples);
  endtask

  // power-down is judged 3 ns after EN or RST_N falls, before any clock edge, and the task takes one cycle
  task automatic power_down(input string name, input bit by_reset, input bit stop_clock);
    edges_power_down = edges;
    if (stop_clock) clk_run = 1'b0;
    if (by_reset) rst_n = 1'b0;
    else en = 1'b0;

    #3;
    check(!clk_en && !comp_en && !ready && dis_on, $sformatf("%s: clk_en, comp_en, READY low and dis_on high at once", name));
    check(div_en && busy, $sformatf("%s: divider held on with busy", name));
    #(PERIOD - 3);
  endtask

  // divider hold to its end, then settled power-down with the pin gate closed
  task automatic settle(input string name);
    int waited;
    int edges_settled;

    for (waited = 0; waited < HOLD_CYCLES + 20 && busy; waited++) cycles(1);

    check(!busy, $sformatf("%s: busy falls", name));
    check(edges_busy_fall - edges_power_down >= HOLD_CYCLES && edges_busy_fall - edges_power_down <= HOLD_CYCLES + 3,
          $sformatf("%s: divider held for %0d clock edges (%0d seen)", name, HOLD_CYCLES, edges_busy_fall - edges_power_down));

    edges_settled = edges;
    cycles(25);
    check(edges == edges_settled, $sformatf("%s: no clock behind the pin gate in settled power-down", name));
    check(!clk_en && !comp_en && !div_en && !ready && !busy && dis_on, $sformatf("%s: settled power-down state", name));
    check(vout < VOUT_DISCHARGED, $sformatf("%s: VOUT %0.3f V discharged", name, vout));
  endtask

  initial begin
    int busy_falls_before;
    int edges_stopped;

    // power-up with unknown pins, RST_N asserted, then released with EN low
    #(PERIOD / 4);
    en = 1'b0;
    rst_n = 1'b0;
    cycles(5);
    edges_power_down = edges;
    rst_n = 1'b1;
    settle("reset release");

    // wake-up from 0 V and regulation
    arm_wake();
    en = 1'b1;
    wake_up("wake from 0 V", 3);
    regulate("regulation", 150);

    // 0.2 us EN low pulse
    power_down("EN pulse", 0, 0);
    cycles(4);
    check(busy && div_en, "EN pulse: divider hold still running");
    arm_wake();
    en = 1'b1;
    wake_up("wake after EN pulse", 3);
    regulate("regulation after EN pulse", 100);

    // one-period RST_N pulse
    power_down("RST_N pulse", 1, 0);
    arm_wake();
    rst_n = 1'b1;
    wake_up("wake after RST_N pulse", 5);
    regulate("regulation after RST_N pulse", 100);

    // EN rises again during the divider hold
    power_down("EN low", 0, 0);
    busy_falls_before = busy_falls;
    cycles(49);
    check(vout < VOUT_DISCHARGED, $sformatf("EN low: VOUT %0.3f V 2 us after power-down", vout));
    check(busy && div_en, "EN low: divider hold running as EN rises");
    arm_wake();
    en = 1'b1;
    wake_up("wake during the divider hold", 3);
    check(busy_falls == busy_falls_before, "wake during the divider hold: busy stays high");
    regulate("regulation after the divider hold", 100);

    // CLK stops as EN falls
    power_down("clock stop", 0, 1);
    edges_stopped = edges;
    cycles(74);
    check(edges == edges_stopped, "clock stop: no clock edge");
    check(vout < VOUT_DISCHARGED, $sformatf("clock stop: VOUT %0.3f V 3 us after power-down", vout));
    check(busy && div_en && dis_on && !clk_en && !comp_en && !ready, "clock stop: power-down state with the divider held");

    // CLK returns, the hold ends and the pin gate closes
    clk_run = 1'b1;
    settle("clock restart");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #200_000;
    $display("FAIL: time-out");
    $finish;
  end

endmodule
