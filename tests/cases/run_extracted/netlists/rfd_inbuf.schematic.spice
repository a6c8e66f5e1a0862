* rfd_inbuf
.subckt rfd_inbuf vcc gnd inp inn qbp qbn vbnh
.ends rfd_inbuf
