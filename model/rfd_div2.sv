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
    k = conversion_gain(gin_magnitude(fin) * input_amplitude);
    return divides_rule(k, fin) && no_latch_rule(k, fin) && lower_edge_rule(fin);
  endfunction

  // --------------------------------------------------------------------------
  // Divider state
  // --------------------------------------------------------------------------

  real  last_rise      = 0.0;
  bit   have_last_rise = 1'b0;
  real  fin            = 0.0;
  logic phase          = 1'b0;
  logic output_phase   = 1'b0;

  // The output phase is a transport delay of the state, so the toggles of
  // several input edges can be in flight at once when DELAY_S spans more than
  // one input period.
  // 0 to X is a posedge as well, so only a clean high counts as an edge.
  always @(posedge clock_in) if (clock_in === 1'b1) begin
    if (have_last_rise) begin
      fin = SECOND / ($realtime - last_rise);
      if (pd !== 1'b1 && in_curve(fin, amplitude)) begin
        phase = ~phase;
        output_phase <= #(DELAY_S * SECOND) phase;
      end
    end
    last_rise      = $realtime;
    have_last_rise = 1'b1;
  end

  // Anything but a clean high on pd counts as low, to keep X off the outputs.
  always_comb begin
    if (pd === 1'b1) begin
      outp = 1'b1;
      outn = 1'b1;
    end else begin
      outp = output_phase;
      outn = ~output_phase;
    end
  end

endmodule
