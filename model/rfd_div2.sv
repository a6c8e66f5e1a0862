// ----------------------------------------------------------------------------
// rfd_div2.sv  real-number model of the RFD2 divider
// ----------------------------------------------------------------------------

`timescale 1fs/1fs

module rfd_div2 (
  input  logic clock_in,
  input  real  amplitude,
  input  logic pd,
  output logic outp = 1'b0,
  output logic outn = 1'b1
);

  `include "rfd_div2_params.svh"

  localparam real PI           = 3.141592653589793;
  localparam real SECOND       = 1s;
  localparam int  THETA_POINTS = 96;

  // A DC offset on lb leaves the quad at fin with the whole fundamental (2K)
  // and comes back to DC with half of it (K).
  localparam real LATCH_LOOP_FACTOR = 2.0;

  // Above a third, the 3fin/2 product puts three zero crossings into every
  // crossing of the fin/2 wave (the slope of cos x + c cos 3x at pi/2 is 3c - 1).
  localparam real LOWER_EDGE_RATIO = 1.0 / 3.0;

  localparam real DELAY          = DELAY_S * SECOND;

  // A clock placed on absolute times is rounded to the 1 fs step, so its
  // period alternates by one step, and such a period counts as unchanged.
  // Beyond that, changes of 1e-9 are ignored.
  localparam real TIME_STEP = 1.0;
  localparam real TOLERANCE = 1e-9;

  // --------------------------------------------------------------------------
  // Transfer functions
  // --------------------------------------------------------------------------

  function automatic real gin_magnitude(input real f);
    return GIN_DC / $sqrt(1.0 + (f / GIN_POLE_HZ) ** 2);
  endfunction

  // residue / (j f - pole), summed over the pole list of Hn or of Hout
  localparam int LOOP   = 0;
  localparam int OUTPUT = 1;
  localparam int REAL   = 0;
  localparam int IMAG   = 1;

  function automatic real response(input int path, input int part, input real f);
    real pole_re, pole_im, res_re, res_im, den_re, den_im, den, re, im;
    int  count;
    count = (path == LOOP) ? HN_POLES : OUT_POLES;
    re    = (path == LOOP) ? HN_DIRECT : OUT_DIRECT;
    im    = 0.0;
    for (int k = 0; k < count; k++) begin
      pole_re = (path == LOOP) ? HN_POLE_RE[k] : OUT_POLE_RE[k];
      pole_im = (path == LOOP) ? HN_POLE_IM[k] : OUT_POLE_IM[k];
      res_re  = (path == LOOP) ? HN_RES_RE[k]  : OUT_RES_RE[k];
      res_im  = (path == LOOP) ? HN_RES_IM[k]  : OUT_RES_IM[k];
      den_re  = -pole_re;
      den_im  = f - pole_im;
      den     = den_re ** 2 + den_im ** 2;
      re += (res_re * den_re + res_im * den_im) / den;
      im += (res_im * den_re - res_re * den_im) / den;
    end
    return (part == REAL) ? re : im;
  endfunction

  function automatic real magnitude(input int path, input real f);
    return $sqrt(response(path, REAL, f) ** 2 + response(path, IMAG, f) ** 2);
  endfunction

  // --------------------------------------------------------------------------
  // Quad gain
  // --------------------------------------------------------------------------

  // odd, interpolated, held beyond both ends of the table
  function automatic real g(input real v);
    real magnitude, value;
    int low, high, middle;
    magnitude = (v < 0.0) ? -v : v;
    if (magnitude <= G_OFFSET_V[0])
      value = G_GAIN[0];
    else if (magnitude >= G_OFFSET_V[G_POINTS - 1])
      value = G_GAIN[G_POINTS - 1];
    else begin
      low  = 0;
      high = G_POINTS - 1;
      while (high - low > 1) begin
        middle = (low + high) / 2;
        if (G_OFFSET_V[middle] <= magnitude)
          low = middle;
        else
          high = middle;
      end
      value = G_GAIN[low] + (G_GAIN[high] - G_GAIN[low])
              * (magnitude - G_OFFSET_V[low]) / (G_OFFSET_V[high] - G_OFFSET_V[low]);
    end
    return (v < 0.0) ? -value : value;
  endfunction

  // K(a) = 1/pi * integral over 0..pi of g(a cos theta) cos theta, midpoint sum
  function automatic real conversion_gain(input real a);
    real sum, theta;
    sum = 0.0;
    for (int i = 0; i < THETA_POINTS; i++) begin
      theta = (i + 0.5) * PI / THETA_POINTS;
      sum += g(a * $cos(theta)) * $cos(theta);
    end
    return sum / THETA_POINTS;
  endfunction

  // --------------------------------------------------------------------------
  // Division rules
  // --------------------------------------------------------------------------

  function automatic bit divides_rule(input real k, input real fin);
    return k * magnitude(LOOP, fin / 2.0) >= 1.0;
  endfunction

  function automatic bit no_latch_rule(input real k, input real fin);
    return LATCH_LOOP_FACTOR * k ** 2 * response(LOOP, REAL, fin) < 1.0;
  endfunction

  function automatic bit lower_edge_rule(input real fin);
    return magnitude(OUTPUT, 1.5 * fin) <= LOWER_EDGE_RATIO * magnitude(OUTPUT, fin / 2.0);
  endfunction

  function automatic bit in_curve(input real fin, input real input_amplitude);
    real k;
    if (!lower_edge_rule(fin))
      return 1'b0;
    k = conversion_gain(gin_magnitude(fin) * input_amplitude);
    return divides_rule(k, fin) && no_latch_rule(k, fin);
  endfunction

  // --------------------------------------------------------------------------
  // Decision cache
  // --------------------------------------------------------------------------

  real cached_low       = 1.0;
  real cached_high      = -1.0;
  real cached_amplitude = 0.0;
  bit  amplitude_moved  = 1'b1;
  bit  cached_in_curve  = 1'b0;
  int  decisions        = 0;

  always @(amplitude)
    amplitude_moved = 1'b1;

  function void decide(input real period);
    bit stale;
    stale = period > cached_high || period < cached_low;
    if (amplitude_moved) begin
      amplitude_moved = 1'b0;
      if ((amplitude - cached_amplitude) ** 2 > (TOLERANCE * cached_amplitude) ** 2)
        stale = 1'b1;
    end
    if (stale) begin
      cached_low       = period - TIME_STEP - TOLERANCE * period;
      cached_high      = period + TIME_STEP + TOLERANCE * period;
      cached_amplitude = amplitude;
      cached_in_curve  = in_curve(SECOND / period, amplitude);
      decisions++;
    end
  endfunction

  // --------------------------------------------------------------------------
  // Divider state
  // --------------------------------------------------------------------------

  real  last_rise      = 0.0;
  bit   have_last_rise = 1'b0;
  real  input_period   = 0.0;
  bit   clock_was_low  = 1'b0;
  logic phase          = 1'b0;

  // Division runs once START_CYCLES edges in a row lay inside the curve and
  // RELEASE_CYCLES edges have passed since pd fell.
  int curve_left   = START_CYCLES;
  int release_left = 0;
  bit running      = 1'b0;

  // Output words carry {generation, outp, outn} through the transport delay.
  // Raising the generation cancels every word still in flight.
  int          generation  = 0;
  logic [33:0] scheduled   = '0;
  real         last_change = 0.0;

  always @(scheduled)
    if (scheduled[33:2] == generation[31:0]) begin
      {outp, outn} = scheduled[1:0];
      last_change  = $realtime;
    end

  task toggle();
    phase = ~phase;
    scheduled <= #(DELAY) {generation[31:0], phase, ~phase};
  endtask

  function void unknown_outputs();
    generation++;
    running      = 1'b0;
    {outp, outn} = 2'bxx;
    last_change  = $realtime;
  endfunction

  // With pd high the outputs stay high whatever the input does.
  function void lose_clock();
    have_last_rise = 1'b0;
    curve_left     = START_CYCLES;
    running        = 1'b0;
    if (pd !== 1'b1)
      unknown_outputs();
  endfunction

  function void lose_power();
    release_left = RELEASE_CYCLES;
    unknown_outputs();
  endfunction

  // An output that moved less than half an input period ago goes high when
  // that half period is over, so that power-down leaves no runt.
  task power_down();
    real wait_for;
    generation++;
    running      = 1'b0;
    release_left = RELEASE_CYCLES;
    phase        = 1'b0;
    wait_for     = last_change + 0.5 * input_period - $realtime;
    if (wait_for > 0.0)
      scheduled <= #(wait_for) {generation[31:0], 2'b11};
    else begin
      {outp, outn} = 2'b11;
      last_change  = $realtime;
    end
  endtask

  function void release_pd();
    generation++;
    running      = 1'b0;
    release_left = RELEASE_CYCLES;
  endfunction

  // every edge while division is not running
  task count_edge();
    if (pd !== 1'b0 && pd !== 1'b1) begin
      lose_power();
      return;
    end
    if (!cached_in_curve) begin
      curve_left = START_CYCLES;
      running    = 1'b0;
    end else if (curve_left > 0)
      curve_left--;
    if (pd === 1'b1)
      return;
    if (release_left > 0)
      release_left--;
    running = cached_in_curve && curve_left == 0 && release_left == 0;
    if (running)
      toggle();
  endtask

  // --------------------------------------------------------------------------
  // Ports
  // --------------------------------------------------------------------------

  real now;

  always @(clock_in)
    if (clock_in === 1'b1) begin
      if (clock_was_low) begin
        clock_was_low = 1'b0;
        now           = $realtime;
        if (have_last_rise) begin
          input_period = now - last_rise;
          if (amplitude_moved || input_period > cached_high || input_period < cached_low)
            decide(input_period);
          if (running && cached_in_curve && pd === 1'b0)
            toggle();
          else
            count_edge();
        end else
          have_last_rise = 1'b1;
        last_rise = now;
      end
    end else if (clock_in === 1'b0)
      clock_was_low = 1'b1;
    else begin
      clock_was_low = 1'b0;
      lose_clock();
    end

  always @(pd)
    if (pd === 1'b1)
      power_down();
    else if (pd === 1'b0)
      release_pd();
    else
      lose_power();

  // Ports left at X or Z from time zero change no value, so they are read
  // once after the first time step.
  initial begin
    #1;
    if (clock_in !== 1'b0 && clock_in !== 1'b1)
      lose_clock();
    if (pd === 1'b1)
      power_down();
    else if (pd !== 1'b0)
      lose_power();
  end

endmodule
