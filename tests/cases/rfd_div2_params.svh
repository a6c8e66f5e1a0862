// ----------------------------------------------------------------------------
// rfd_div2_params.svh  test parameters in the fit's format
// ----------------------------------------------------------------------------
// Shaped like a fit at the typical corner and kept fixed for the model's
// tests: the poles come from an early fit, g(v) is a tanh and the input
// values are rounded. The tables are initialised variables, because Icarus 13 has
// no unpacked array parameters.
localparam string CORNER        = "tt";
localparam real   GIN_DC        = 0.86;          // |G_in| at low frequency, quad bases per inp-inn
localparam real   GIN_POLE_HZ   = 150e9;         // G_in pole
localparam real   SOURCE_GAIN   = 0.494;         // |v(inp-inn)| per open-circuit source voltage, 100 ohm source
localparam real   DELAY_S       = 18e-12;        // input rising edge to output edge
localparam int    START_CYCLES  = 3;             // input cycles from input on to division
localparam int    RELEASE_CYCLES = 259;          // input cycles from pd release to division
localparam int    G_POINTS      = 41;
real              G_OFFSET_V [G_POINTS] = '{0.000000e+00, 1.000000e-02, 2.000000e-02, 3.000000e-02, 4.000000e-02, 5.000000e-02, 6.000000e-02, 7.000000e-02, 8.000000e-02, 9.000000e-02, 1.000000e-01, 1.100000e-01, 1.200000e-01, 1.300000e-01, 1.400000e-01, 1.500000e-01, 1.600000e-01, 1.700000e-01, 1.800000e-01, 1.900000e-01, 2.000000e-01, 2.100000e-01, 2.200000e-01, 2.300000e-01, 2.400000e-01, 2.500000e-01, 2.600000e-01, 2.700000e-01, 2.800000e-01, 2.900000e-01, 3.000000e-01, 3.100000e-01, 3.200000e-01, 3.300000e-01, 3.400000e-01, 3.500000e-01, 3.600000e-01, 3.700000e-01, 3.800000e-01, 3.900000e-01, 4.000000e-01};
real              G_GAIN     [G_POINTS] = '{0.000000e+00, 1.114113e+00, 2.180119e+00, 3.157874e+00, 4.020518e+00, 4.755908e+00, 5.364681e+00, 5.856509e+00, 6.246096e+00, 6.549901e+00, 6.783932e+00, 6.962522e+00, 7.097824e+00, 7.199774e+00, 7.276275e+00, 7.333504e+00, 7.376217e+00, 7.408040e+00, 7.431719e+00, 7.449322e+00, 7.462398e+00, 7.472106e+00, 7.479312e+00, 7.484658e+00, 7.488623e+00, 7.491564e+00, 7.493746e+00, 7.495363e+00, 7.496562e+00, 7.497451e+00, 7.498110e+00, 7.498599e+00, 7.498962e+00, 7.499230e+00, 7.499429e+00, 7.499577e+00, 7.499686e+00, 7.499767e+00, 7.499828e+00, 7.499872e+00, 7.499905e+00};
localparam int    HN_POLES      = 4;
real              HN_POLE_RE [HN_POLES] = '{-1.895006e+10, -1.895006e+10, -1.419313e+10, -1.419313e+10};
real              HN_POLE_IM [HN_POLES] = '{3.830205e+10, -3.830205e+10, 9.315892e+09, -9.315892e+09};
real              HN_RES_RE  [HN_POLES] = '{-9.380523e+09, -9.380523e+09, 9.426750e+09, 9.426750e+09};
real              HN_RES_IM  [HN_POLES] = '{6.317157e+09, -6.317157e+09, -7.103763e+09, 7.103763e+09};
localparam real   HN_DIRECT     = 2.217865e-02;
localparam int    OUT_POLES     = 6;
real              OUT_POLE_RE [OUT_POLES] = '{-1.416261e+10, -1.416261e+10, -6.798479e+09, -6.798479e+09, -4.080378e+09, -1.337615e+09};
real              OUT_POLE_IM [OUT_POLES] = '{2.632308e+10, -2.632308e+10, 5.294761e+09, -5.294761e+09, 0.000000e+00, 0.000000e+00};
real              OUT_RES_RE  [OUT_POLES] = '{-4.321344e+09, -4.321344e+09, 5.391892e+09, 5.391892e+09, 2.873083e+09, -6.309378e+08};
real              OUT_RES_IM  [OUT_POLES] = '{7.402564e+09, -7.402564e+09, -6.960128e+08, 6.960128e+08, 0.000000e+00, 0.000000e+00};
localparam real   OUT_DIRECT    = -2.416229e-02;
