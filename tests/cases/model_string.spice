* string of three units from T0 to the junction, with a top load and a bias resistor beside it
.subckt string VDDA VSS T1 T0 VD
xr1 VDDA r1 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs1 T1 T0 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs2 T0 b1 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs3 b1 b2 VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xs4 b2 VD VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xq1 T1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=200
xq1d VSS VSS VD sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends string
