.subckt ref_buffer vdd vss ref clk_ref

* SCHMITT TRIGGER
XMP1 p ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2/0.15: input stack
XMP2 sb ref p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2/0.15: input stack
XMN2 sb ref n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1/0.15: input stack
XMN1 n ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1/0.15: input stack
XMP3 p sb vss vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: feedback, about 0.2 V hysteresis
XMN3 n sb vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, feedback, about 0.2 V hysteresis

* OUTPUT
XMP4 clk_ref sb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4/0.15: 50 ps edges into the PFD and logic
XMN4 clk_ref sb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2/0.15: 50 ps edges into the PFD and logic

.ends ref_buffer
