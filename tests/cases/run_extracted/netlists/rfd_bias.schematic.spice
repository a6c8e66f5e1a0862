* rfd_bias
.subckt rfd_bias vcc gnd iref pd vbnh
.ends rfd_bias
