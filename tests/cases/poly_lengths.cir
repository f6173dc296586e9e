* ==========================================================================
* poly_lengths.cir
* Hierarchy of poly cells for the length lookup
* ==========================================================================

.subckt divider a b
XTOP a m sky130_fd_pr__res_xhigh_po_0p35 L=30
+ mult=1
XBOT m b sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=1
XWIDE m b sky130_fd_pr__res_high_po_0p35 L=10 mult=1
XODD m b sky130_fd_pr__res_xhigh_po_0p35 L={2*unit} mult=1
.ends divider

XHEAD h 0 sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=1
XDUT in 0 divider
