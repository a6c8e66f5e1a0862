* rfd_outbuf
.subckt rfd_outbuf vcc gnd ldp ldn outp outn vbnh
.ends rfd_outbuf
