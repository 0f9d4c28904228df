.subckt ldo_divider vsns fb xref vss
* top string, 5 units
XR1 vsns t1 vss sky130_fd_pr__res_high_po w=0.35 l=29.5 $ 420 kOhm total keeps the divider near 3.3 uA
XR2 t1 t2 vss sky130_fd_pr__res_high_po w=0.35 l=29.5
XR3 t2 t3 vss sky130_fd_pr__res_high_po w=0.35 l=29.5
XR4 t3 t4 vss sky130_fd_pr__res_high_po w=0.35 l=29.5
XR5 t4 fb vss sky130_fd_pr__res_high_po w=0.35 l=29.5
* bottom string, 9 units
* xref, 8 units up at 0.8 V, is where the trim holds x: 0.6 V of room for the step's downward swing
XR6 fb xref vss sky130_fd_pr__res_high_po w=0.35 l=29.5 $ equal units, so heads and corners cancel in the ratio
XR7 xref b2 vss sky130_fd_pr__res_high_po w=0.35 l=29.5
XR8 b2 b3 vss sky130_fd_pr__res_high_po w=0.35 l=29.5
XR9 b3 b4 vss sky130_fd_pr__res_high_po w=0.35 l=29.5
XR10 b4 b5 vss sky130_fd_pr__res_high_po w=0.35 l=29.5
XR11 b5 b6 vss sky130_fd_pr__res_high_po w=0.35 l=29.5
XR12 b6 b7 vss sky130_fd_pr__res_high_po w=0.35 l=29.5
XR13 b7 b8 vss sky130_fd_pr__res_high_po w=0.35 l=29.5
XR14 b8 vss vss sky130_fd_pr__res_high_po w=0.35 l=29.5
.ends ldo_divider
