* cdac_reset
.subckt cdac_reset x8 x7 x6 x5 x4 rst vcm vss

* Park the CDAC nodes at vcm
XR8 x8 rst vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small and long for low leakage and injection
XR7 x7 rst vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small and long for low leakage and injection
XR6 x6 rst vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small and long for low leakage and injection
XR5 x5 rst vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small and long for low leakage and injection
XR4 x4 rst vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small and long for low leakage and injection
.ends
