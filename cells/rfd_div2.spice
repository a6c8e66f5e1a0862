* ----------------------------------------------------------------------------
* rfd_div2.spice  regenerative divide-by-two, top level
* ----------------------------------------------------------------------------

.subckt rfd_div2 vcc gnd inp inn outp outn iref pd
xbias  vcc gnd iref pd vbnh                                rfd_bias
xin    vcc gnd inp inn qbp qbn bp bn vbnh                  rfd_inbuf
xservo vcc gnd qbp qbn bp bn vbnh                          rfd_servo
* feedback returns fbp/fbn join xp/xn here, next to the core's pins
xcore  vcc gnd qbp qbn lbp lbn xp xn xp xn ldp ldn vbnh    rfd_core
xshift vcc gnd ldp ldn lbp lbn vbnh                        rfd_shift
xout   vcc gnd ldp ldn outp outn vbnh                      rfd_outbuf
.ends rfd_div2
