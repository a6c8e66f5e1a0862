// ----------------------------------------------------------------------------
// tb_rfd_div2.sv  grid, power-down and edge sweep of rfd_div2
// ----------------------------------------------------------------------------

`timescale 1fs/1fs

module tb_rfd_div2;

  `include "rfd_div2_params.svh"

  localparam real SECOND           = 1s;
  localparam int  CYCLES           = START_CYCLES + 64;
  localparam int  JUDGED_EDGES     = CYCLES - START_CYCLES - 1;
  localparam real PERIOD_TOLERANCE = 1e-3;
  localparam real GAP_S            = 1e-9;

  localparam real SEARCH_FIN_HZ    = 40e9;
  localparam real FIN_LOW_HZ       = 5e9;
  localparam real FIN_HIGH_HZ      = 300e9;
  localparam real FIN_RESOLUTION   = 1e-3;
  localparam int  SCAN_POINTS      = 200;
  localparam real PIN_LOW_DBM      = -60.0;
  localparam real PIN_HIGH_DBM     = 10.0;
  localparam real PIN_RESOLUTION   = 0.05;

  localparam real TIME_STEP        = 1.0;
  localparam real DELAY            = DELAY_S * SECOND;
  localparam int  CACHE_CYCLES     = 2000;

  logic clock_in  = 1'b0;
  real  amplitude = 0.0;
  logic pd        = 1'b0;
  wire  outp, outn;

  rfd_div2 dut (
    .clock_in  (clock_in),
    .amplitude (amplitude),
    .pd        (pd),
    .outp      (outp),
    .outn      (outn)
  );

  // --------------------------------------------------------------------------
  // Output monitors
  // --------------------------------------------------------------------------

  int  unknown_outputs = 0;
  bit  allow_unknown   = 1'b0;
  bit  recording       = 1'b0;
  real window_start    = 0.0;
  int  outp_count      = 0;
  int  outn_count      = 0;
  real outp_times [0:CYCLES];
  real outn_times [0:CYCLES];

  // $isunknown reads a concatenation of known wires as unknown in Icarus 13,
  // so the check uses the reduction XOR instead.
  function automatic void check_known(input string where);
    if ((^{outp, outn}) === 1'bx && !allow_unknown) begin
      unknown_outputs++;
      $display("unknown: outp %b outn %b at %0t fs (%s)", outp, outn, $realtime, where);
    end
  endfunction

  always @(outp, outn)
    check_known("output change");

  always @(outp)
    if (recording && $realtime >= window_start) begin
      if (outp_count <= CYCLES)
        outp_times[outp_count] = $realtime;
      outp_count++;
    end

  always @(outn)
    if (recording && $realtime >= window_start) begin
      if (outn_count <= CYCLES)
        outn_times[outn_count] = $realtime;
      outn_count++;
    end

  // A pulse is the time between two changes of one output between 0 and 1.
  real drive_period   = 0.0;
  int  runts          = 0;
  real outp_changed   = -1.0;
  real outn_changed   = -1.0;
  logic outp_before   = 1'b0;
  logic outn_before   = 1'b1;

  function automatic real check_pulse(input string name, input logic previous, input logic level,
                                      input real changed);
    if (!((previous === 1'b0 || previous === 1'b1) && (level === 1'b0 || level === 1'b1)))
      return -1.0;
    if (changed >= 0.0 && $realtime - changed < 0.5 * drive_period - TIME_STEP) begin
      runts++;
      $display("runt: %s held %0.0f fs, half an input period is %0.0f fs, at %0t fs",
               name, $realtime - changed, 0.5 * drive_period, $realtime);
    end
    return $realtime;
  endfunction

  always @(outp) begin
    outp_changed = check_pulse("outp", outp_before, outp, outp_changed);
    outp_before = outp;
  end

  always @(outn) begin
    outn_changed = check_pulse("outn", outn_before, outn, outn_changed);
    outn_before = outn;
  end

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------

  function automatic real source_amplitude(input real pin_dbm);
    return SOURCE_GAIN * $sqrt(800.0 * 10.0 ** (pin_dbm / 10.0) * 1e-3);
  endfunction

  task automatic wait_until(input real time_fs);
    if (time_fs > $realtime)
      #(time_fs - $realtime);
  endtask

  // Edges are placed on absolute times, so rounding to 1 fs never accumulates.
  task automatic drive_burst(input real fin, input bit expect_pd_high, inout int pd_violations);
    real period, start;
    period       = SECOND / fin;
    start        = $realtime;
    drive_period = period;
    for (int n = 0; n < CYCLES; n++) begin
      wait_until(start + n * period);
      clock_in = 1'b1;
      check_known("input edge");
      if (expect_pd_high && !(outp === 1'b1 && outn === 1'b1))
        pd_violations++;
      wait_until(start + (n + 0.5) * period);
      clock_in = 1'b0;
    end
  endtask

  // A run ends one period after its last rising edge, so that the next run
  // keeps the clock regular.
  task automatic clock_run(input real fin, input int count);
    real period, start;
    period       = SECOND / fin;
    start        = $realtime;
    drive_period = period;
    for (int n = 0; n < count; n++) begin
      wait_until(start + n * period);
      clock_in = 1'b1;
      wait_until(start + (n + 0.5) * period);
      clock_in = 1'b0;
    end
    wait_until(start + count * period);
  endtask

  // --------------------------------------------------------------------------
  // Point run
  // --------------------------------------------------------------------------

  function automatic bit period_within(input real measured, input real target);
    real error;
    error = measured / target - 1.0;
    return error <= PERIOD_TOLERANCE && error >= -PERIOD_TOLERANCE;
  endfunction

  // The first input edge measures its period across the gap before the
  // burst, so division starts START_CYCLES edges later, and the window
  // opens after that edge's toggle.
  task automatic run_point(input real fin, input real point_amplitude,
                           output bit divided, output bit still);
    real period;
    bit  regular;
    int  pd_violations;
    period        = SECOND / fin;
    amplitude     = point_amplitude;
    outp_count    = 0;
    outn_count    = 0;
    pd_violations = 0;
    window_start  = $realtime + (START_CYCLES + 0.5) * period + DELAY;
    recording     = 1'b1;
    drive_burst(fin, 1'b0, pd_violations);
    #(period + DELAY_S * SECOND);
    recording = 1'b0;
    #(GAP_S * SECOND);
    check_known("end of point");

    regular = (outp_count == JUDGED_EDGES) && (outn_count == JUDGED_EDGES) && (outn === ~outp);
    if (regular)
      for (int i = 0; i < JUDGED_EDGES; i++) begin
        if (outn_times[i] != outp_times[i])
          regular = 1'b0;
        if (i >= 2 && !period_within(outp_times[i] - outp_times[i - 2], 2.0 * period))
          regular = 1'b0;
      end
    divided = regular;
    still   = (outp_count == 0) && (outn_count == 0);
  endtask

  task automatic point_divides(input real fin, input real point_amplitude, output bit divided);
    bit still;
    run_point(fin, point_amplitude, divided, still);
  endtask

  // --------------------------------------------------------------------------
  // Grid
  // --------------------------------------------------------------------------

  int grid_points = 0;
  int grid_misses = 0;
  bit grid_ok     = 1'b1;

  task automatic run_grid(input string path);
    int    file, fields, expected;
    real   fin, point_amplitude;
    string line, word, outcome;
    bit    divided, still;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("grid_failed: cannot open %s", path);
      grid_ok = 1'b0;
      return;
    end
    while ($fgets(line, file) > 0) begin
      if ($sscanf(line, "%s", word) <= 0 || word.substr(0, 0) == "#")
        continue;
      fields = $sscanf(line, "%f %f %d", fin, point_amplitude, expected);
      if (fields != 3 || !(expected == 0 || expected == 1) || !(fin > 0.0)) begin
        $display("grid_failed: bad line %s", line);
        grid_ok = 1'b0;
        continue;
      end

      grid_points++;
      run_point(fin, point_amplitude, divided, still);
      if (divided)
        outcome = "division";
      else if (still)
        outcome = "still";
      else
        outcome = "irregular edges";
      if ((expected == 1 && !divided) || (expected == 0 && !still)) begin
        grid_misses++;
        $display("miss: fin_hz %e amplitude_v %e expected %0d got %s", fin, point_amplitude,
                 expected, outcome);
      end
    end
    $fclose(file);
    if (grid_points == 0) begin
      $display("grid_failed: no points in %s", path);
      grid_ok = 1'b0;
    end
  endtask

  // --------------------------------------------------------------------------
  // Power-down
  // --------------------------------------------------------------------------

  task automatic run_pd_check(output bit passed);
    real period, point_amplitude;
    int  pd_violations, pd_edges;
    bit  divided_before, divided_after;
    period          = SECOND / SEARCH_FIN_HZ;
    point_amplitude = source_amplitude(0.0);
    pd_violations   = 0;
    point_divides(SEARCH_FIN_HZ, point_amplitude, divided_before);

    pd = 1'b1;
    #(GAP_S * SECOND);
    outp_count   = 0;
    outn_count   = 0;
    window_start = $realtime;
    recording    = 1'b1;
    drive_burst(SEARCH_FIN_HZ, 1'b1, pd_violations);
    #(period + DELAY_S * SECOND);
    recording = 1'b0;
    pd_edges  = outp_count + outn_count;
    if (!(outp === 1'b1 && outn === 1'b1))
      pd_violations++;

    pd = 1'b0;
    clock_run(SEARCH_FIN_HZ, RELEASE_CYCLES);
    #(GAP_S * SECOND);
    point_divides(SEARCH_FIN_HZ, point_amplitude, divided_after);

    passed = divided_before && pd_violations == 0 && pd_edges == 0 && divided_after;
    if (!passed)
      $display("pd: divides before %0d, outputs not high %0d times, %0d edges, divides after %0d",
               divided_before, pd_violations, pd_edges, divided_after);
  endtask

  // --------------------------------------------------------------------------
  // Unknown inputs
  // --------------------------------------------------------------------------

  function automatic bit outputs_unknown();
    return outp === 1'bx && outn === 1'bx;
  endfunction

  // Every input edge of the run must find both outputs unknown.
  task automatic unknown_run(input real fin, input int count, inout int known);
    real period, start;
    period       = SECOND / fin;
    start        = $realtime;
    drive_period = period;
    for (int n = 0; n < count; n++) begin
      wait_until(start + n * period);
      clock_in = 1'b1;
      #(DELAY + TIME_STEP);
      if (!outputs_unknown())
        known++;
      wait_until(start + (n + 0.5) * period);
      clock_in = 1'b0;
    end
    wait_until(start + count * period);
  endtask

  // The outputs stay unknown until division starts again, RELEASE_CYCLES
  // edges after pd falls.
  task automatic pd_unknown_case(input logic level, output bit passed);
    real point_amplitude;
    int  known;
    bit  divided;
    point_amplitude = source_amplitude(0.0);
    known           = 0;
    point_divides(SEARCH_FIN_HZ, point_amplitude, divided);

    allow_unknown = 1'b1;
    pd = level;
    #(TIME_STEP);
    if (!outputs_unknown())
      known++;
    unknown_run(SEARCH_FIN_HZ, 20, known);
    pd = 1'b0;
    unknown_run(SEARCH_FIN_HZ, RELEASE_CYCLES - 1, known);
    clock_run(SEARCH_FIN_HZ, 8);
    allow_unknown = 1'b0;
    check_known("division after pd was unknown");
    #(GAP_S * SECOND);
    point_divides(SEARCH_FIN_HZ, point_amplitude, divided);

    passed = divided && known == 0;
    if (!passed)
      $display("unknown: pd = %b left known outputs %0d times, divides after %0d", level,
               known, divided);
  endtask

  // The clock goes from 0 to X and back, then X to 1 and on. An edge from X
  // must not divide, and START_CYCLES clean edges must pass first.
  task automatic clock_unknown_case(input logic level, output bit passed);
    real period, point_amplitude;
    int  known;
    bit  divided;
    period          = SECOND / SEARCH_FIN_HZ;
    point_amplitude = source_amplitude(0.0);
    known           = 0;
    point_divides(SEARCH_FIN_HZ, point_amplitude, divided);

    allow_unknown = 1'b1;
    #(0.25 * period);
    clock_in = level;
    #(TIME_STEP);
    if (!outputs_unknown())
      known++;
    #(period);
    clock_in = 1'b0;
    #(0.5 * period);
    clock_in = level;
    #(0.5 * period);
    clock_in = 1'b1;
    #(DELAY + TIME_STEP);
    if (!outputs_unknown())
      known++;
    #(0.5 * period - DELAY - TIME_STEP);
    clock_in = 1'b0;
    #(0.5 * period);
    unknown_run(SEARCH_FIN_HZ, START_CYCLES, known);
    clock_run(SEARCH_FIN_HZ, 8);
    allow_unknown = 1'b0;
    check_known("division after the clock was unknown");
    #(GAP_S * SECOND);
    point_divides(SEARCH_FIN_HZ, point_amplitude, divided);

    passed = divided && known == 0;
    if (!passed)
      $display("unknown: clock = %b left known outputs %0d times, divides after %0d", level,
               known, divided);
  endtask

  task automatic run_unknown_checks(output bit passed);
    bit pd_x, pd_z, clock_x, clock_z;
    pd_unknown_case(1'bx, pd_x);
    pd_unknown_case(1'bz, pd_z);
    clock_unknown_case(1'bx, clock_x);
    clock_unknown_case(1'bz, clock_z);
    passed = pd_x && pd_z && clock_x && clock_z && unknown_outputs == 0;
  endtask

  // --------------------------------------------------------------------------
  // Start-up and release
  // --------------------------------------------------------------------------

  int  changes      = 0;
  real first_change = 0.0;

  always @(outp, outn)
    if (recording) begin
      if (changes == 0)
        first_change = $realtime;
      changes++;
    end

  // Edge 0 of a run after a gap measures the gap, so division starts on
  // edge START_CYCLES. After a release in mid-period it starts on the
  // RELEASE_CYCLES-th edge after the release.
  task automatic startup_case(input string name, input int first_edge, input int count,
                              input real release_after, output bit passed);
    real period, start, expected;
    period    = SECOND / SEARCH_FIN_HZ;
    start     = $realtime;
    changes   = 0;
    recording = 1'b1;
    fork
      clock_run(SEARCH_FIN_HZ, count);
      if (release_after > 0.0) begin
        #(release_after);
        pd = 1'b0;
      end
    join
    #(DELAY);
    recording = 1'b0;
    expected  = start + first_edge * period + DELAY;
    passed    = changes == count - first_edge
                && first_change >= expected - TIME_STEP && first_change <= expected + TIME_STEP;
    if (!passed)
      $display("startup: %s, %0d output changes from %0t fs, %0d from %0.0f fs expected", name,
               changes, first_change, count - first_edge, expected);
  endtask

  task automatic run_startup_checks(output bit passed);
    real period;
    int  before_release;
    bit  input_on, after_release;
    period         = SECOND / SEARCH_FIN_HZ;
    before_release = START_CYCLES + 10;
    amplitude      = source_amplitude(0.0);
    #(GAP_S * SECOND);
    startup_case("input on", START_CYCLES, START_CYCLES + 20, 0.0, input_on);

    pd = 1'b1;
    #(GAP_S * SECOND);
    startup_case("pd release", before_release + RELEASE_CYCLES - 1,
                 before_release + RELEASE_CYCLES + 20, (before_release - 0.5) * period,
                 after_release);
    passed = input_on && after_release;
  endtask

  // --------------------------------------------------------------------------
  // Power-down pulses
  // --------------------------------------------------------------------------

  // Half an input period after pd rises both outputs must be high, and
  // stay high while pd is.
  int  held_violations = 0;
  real pd_rise         = 0.0;

  always @(pd)
    if (pd === 1'b1)
      pd_rise = $realtime;

  always @(outp, outn)
    if (pd === 1'b1 && $realtime > pd_rise + 0.5 * drive_period + TIME_STEP
        && !(outp === 1'b1 && outn === 1'b1)) begin
      held_violations++;
      $display("pd: outp %b outn %b at %0t fs with pd high", outp, outn, $realtime);
    end

  // pd pulses of 10 ps and of three input periods, at steps of an eighth of
  // an input period from a rising edge
  task automatic run_runt_checks(output bit passed);
    real period, point_amplitude, width;
    int  runts_before, before_pulse, not_high;
    bit  divided, every_point;
    period          = SECOND / SEARCH_FIN_HZ;
    point_amplitude = source_amplitude(0.0);
    runts_before    = runts;
    before_pulse    = START_CYCLES + 8;
    every_point     = 1'b1;
    not_high        = 0;
    for (int step = 0; step < 16; step++) begin
      width     = (step < 8) ? 10e-12 * SECOND : 3.0 * period;
      amplitude = point_amplitude;
      #(GAP_S * SECOND);
      fork
        clock_run(SEARCH_FIN_HZ, before_pulse + RELEASE_CYCLES + 8);
        begin
          #((before_pulse + (step % 8) / 8.0) * period);
          pd = 1'b1;
          if (width > 0.5 * period + TIME_STEP) begin
            #(0.5 * period + TIME_STEP);
            if (!(outp === 1'b1 && outn === 1'b1))
              not_high++;
            #(width - 0.5 * period - TIME_STEP);
          end else
            #(width);
          pd = 1'b0;
        end
      join
      #(GAP_S * SECOND);
      point_divides(SEARCH_FIN_HZ, point_amplitude, divided);
      every_point &= divided;
    end
    passed = every_point && runts == runts_before && not_high == 0 && held_violations == 0;
    if (!passed)
      $display("runt: %0d runts, outputs not high %0d times, %0d changes with pd high, divides after every pulse %0d",
               runts - runts_before, not_high, held_violations, every_point);
  endtask

  // --------------------------------------------------------------------------
  // Decision cache
  // --------------------------------------------------------------------------

  // 38 GHz is 26315.8 fs, so the edges alternate between two rounded periods.
  task automatic run_cache_check(output bit passed);
    int first;
    amplitude = source_amplitude(0.0);
    #(GAP_S * SECOND);
    first = dut.decisions;
    clock_run(38e9, CACHE_CYCLES);
    passed = dut.decisions - first <= 2;
    if (!passed)
      $display("cache: %0d decisions in a run of %0d edges at one frequency, at most 2 expected",
               dut.decisions - first, CACHE_CYCLES);
    $display("decisions_per_burst = %0d", dut.decisions - first);
  endtask

  // --------------------------------------------------------------------------
  // Edge and sensitivity searches
  // --------------------------------------------------------------------------

  int searches_failed = 0;

  function automatic real ratio_apart(input real a, input real b);
    return (a > b) ? a / b : b / a;
  endfunction

  // The dividing end sits at SEARCH_FIN_HZ and the still end at the range limit.
  task automatic search_fin(input string name, input real limit_hz, output real edge_hz,
                            output bit found);
    real dividing_hz, still_hz, middle, point_amplitude, fin;
    bit  divided, scanning;
    dividing_hz     = SEARCH_FIN_HZ;
    still_hz        = limit_hz;
    point_amplitude = source_amplitude(0.0);
    found           = 1'b0;
    point_divides(dividing_hz, point_amplitude, divided);
    if (!divided) begin
      $display("search_failed: %s, no division at %e Hz, 0 dBm", name, dividing_hz);
      return;
    end
    point_divides(still_hz, point_amplitude, divided);
    if (divided) begin
      $display("search_failed: %s, still divides at %e Hz, 0 dBm", name, still_hz);
      return;
    end
    // A scan first, as the fit's own search does, so that a band with a gap
    // ends at the gap and not at a dividing island beyond it.
    scanning = 1'b1;
    for (int step = 1; step < SCAN_POINTS && scanning; step++) begin
      fin = SEARCH_FIN_HZ * (limit_hz / SEARCH_FIN_HZ) ** (real'(step) / (SCAN_POINTS - 1));
      point_divides(fin, point_amplitude, divided);
      if (divided)
        dividing_hz = fin;
      else begin
        still_hz = fin;
        scanning = 1'b0;
      end
    end
    while (ratio_apart(dividing_hz, still_hz) > 1.0 + FIN_RESOLUTION) begin
      middle = $sqrt(dividing_hz * still_hz);
      point_divides(middle, point_amplitude, divided);
      if (divided)
        dividing_hz = middle;
      else
        still_hz = middle;
    end
    edge_hz = $sqrt(dividing_hz * still_hz);
    found   = 1'b1;
  endtask

  task automatic search_pin(input real fin, output real pin_dbm, output bit found);
    real low, high, middle;
    bit  divided;
    low   = PIN_LOW_DBM;
    high  = PIN_HIGH_DBM;
    found = 1'b0;
    point_divides(fin, source_amplitude(high), divided);
    if (!divided) begin
      $display("search_failed: sensitivity at %e Hz, no division at %.1f dBm", fin, high);
      return;
    end
    point_divides(fin, source_amplitude(low), divided);
    if (divided) begin
      $display("search_failed: sensitivity at %e Hz, still divides at %.1f dBm", fin, low);
      return;
    end
    while (high - low > PIN_RESOLUTION) begin
      middle = 0.5 * (low + high);
      point_divides(fin, source_amplitude(middle), divided);
      if (divided)
        high = middle;
      else
        low = middle;
    end
    pin_dbm = 0.5 * (low + high);
    found   = 1'b1;
  endtask

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------

  initial begin
    string grid_path;
    bit    start_ok, pd_check, unknown_check, startup_check, runt_check, cache_check, found;
    real   figure;

    #1;
    check_known("start");
    start_ok = (outp === 1'b0 && outn === 1'b1);
    if (!start_ok)
      $display("start_failed: outp %b outn %b in place of 0 and 1", outp, outn);

    if (!$value$plusargs("grid=%s", grid_path)) begin
      $display("grid_failed: no +grid=FILE given");
      grid_ok = 1'b0;
    end else begin
      $display("corner: %s, grid %s", CORNER, grid_path);
      run_grid(grid_path);
    end
    $display("grid_points = %0d", grid_points);
    $display("grid_misses = %0d", grid_misses);

    run_pd_check(pd_check);
    $display("pd_check = %0d", pd_check);
    run_unknown_checks(unknown_check);
    $display("unknown_check = %0d", unknown_check);
    run_startup_checks(startup_check);
    $display("startup_check = %0d", startup_check);
    run_runt_checks(runt_check);
    $display("runt_check = %0d", runt_check);
    run_cache_check(cache_check);
    $display("cache_check = %0d", cache_check);

    search_fin("upper edge", FIN_HIGH_HZ, figure, found);
    if (found) $display("upper_edge_hz = %.6e", figure);
    else       searches_failed++;
    search_fin("lower edge", FIN_LOW_HZ, figure, found);
    if (found) $display("lower_edge_hz = %.6e", figure);
    else       searches_failed++;
    search_pin(40e9, figure, found);
    if (found) $display("sensitivity_40g_dbm = %.3f", figure);
    else       searches_failed++;
    search_pin(40.5e9, figure, found);
    if (found) $display("sensitivity_40g5_dbm = %.3f", figure);
    else       searches_failed++;

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("runts = %0d", runts);

    if (!start_ok || !grid_ok || grid_misses != 0 || !pd_check || unknown_outputs != 0
        || searches_failed != 0 || !unknown_check || !startup_check || !runt_check
        || !cache_check || runts != 0)
      $fatal(1, "rfd_div2 testbench failed: %0d misses, pd_check %0d, %0d unknown outputs, %0d searches failed, unknown_check %0d, startup_check %0d, runt_check %0d, cache_check %0d, %0d runts",
             grid_misses, pd_check, unknown_outputs, searches_failed, unknown_check,
             startup_check, runt_check, cache_check, runts);
    $finish;
  end

endmodule
