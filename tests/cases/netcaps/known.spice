* netcaps test netlist with known totals
.subckt rfd_core vcc gnd qbp qbn lbp lbn xp xn fbp fbn ldp ldn vbnh
C0 qbp gnd 10f
C1 qbn gnd 10.2f
C2 qbp lbp 0.15f
C3 qbn lbn 50a
C4 xp gnd 7.5e-15
C5 xn gnd 7.4e-15
C6 lbp gnd 2.85f
C7 lbn gnd 3.1f
C8 ldp gnd 1.7f
C9 ldn gnd 1.7f
C10 fbp gnd 0.4f
C11 fbn gnd 0.4f
C12 xmix_ep gnd 0.0075p
C13 xmix_en gnd 7.5f
C14 qbn ldp 0.02f
.ends rfd_core
