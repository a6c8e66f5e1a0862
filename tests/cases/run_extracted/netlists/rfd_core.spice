* rfd_core, extracted by Magic
.subckt rfd_core vcc gnd qbp qbn lbp lbn xp xn fbp fbn ldp ldn vbnh
.ends rfd_core
