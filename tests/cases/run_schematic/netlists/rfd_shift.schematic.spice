* rfd_shift
.subckt rfd_shift vcc gnd ldp ldn lbp lbn vbnh
.ends rfd_shift
