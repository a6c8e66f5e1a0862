* rfd_core
.subckt rfd_mixer vcc gnd qbp qbn lbp lbn xp xn vbnh
.ends rfd_mixer
.subckt rfd_load vcc gnd xp xn fbp fbn ldp ldn vbnh
.ends rfd_load
.subckt rfd_core vcc gnd qbp qbn lbp lbn xp xn fbp fbn ldp ldn vbnh
.ends rfd_core
