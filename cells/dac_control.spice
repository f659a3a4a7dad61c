* dac_control sampling enable and trim clear of dac1
.subckt dac_control vdda vssa zero p1b p1d p1db sample sampleb clear

* enable sampling in p1d unless zero
* Eight times the gate that each unit once had, into the 64 um of input nfet gates of eight units,
* so the sampling edge keeps its timing.
xsan1 sample p1db vssa vssa sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xsan2 sample zero vssa vssa sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xsap1 sa1 zero vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsap2 sample p1db sa1 vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 6.72 and 13.44 um into the 128 um of input pfet gates
xsbn sampleb sample vssa vssa sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xsbp sampleb sample vdda vdda sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 nf=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46

* pulse the trim reset from p1 rising to p1d rising
* The pulse lasts only as long as p1d lags p1, 1 to 2 ns. A partial reset is enough, because the
* charge that the trim moves does not depend on the level of its middle nodes.
* eight times the former per-unit nor, the load is thirty-two minimum gates and their wire
xcln1 clear p1b vssa vssa sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xcln2 clear p1d vssa vssa sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xclp1 cl1 p1d vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclp2 clear p1b cl1 vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* est. wire, the three nets run along the eight units
cw_sample sample vssa 20f
cw_sampleb sampleb vssa 20f
cw_clear clear vssa 10f
cw_sa1 sa1 vssa 2f
cw_cl1 cl1 vssa 1f
.ends dac_control
