* norva_div16: the feedback divide-by-16 (NORVA architecture, section Blocks, norva_div16; design review R8).
* Four true-single-phase-clock (TSPC) divide-by-2 stages in a ripple chain, then a three-inverter output buffer.
* Each stage is the nine-transistor TSPC flip-flop (Yuan and Svensson) with its inverted output q fed back to D:
*   p-latch   (clk low):  a = not q                   MP1, MP2, MN1
*   precharge (clk low):  b high; (clk high) b = not a MP3, MN2, MN3
*   n-latch   (clk high): q = not b                   MP4, MN4, MN5
* so q toggles on every rising clock edge. q of one stage clocks the next: fb = not q4 toggles every 16 clk cycles.
* The chain's only loads are its own stages: each q drives its own D (MP1, MN1) and its successor's four clock
* gates, and each stage is no larger than the one before it (first stage 2 GHz, second 1 GHz, third and fourth
* 500 and 250 MHz at minimum size).
* Reset: rst = not rstb. rst high pulls b low (MNR) and opens the precharge path (MPR), so q is held high
* statically whatever the clock does, every later stage sees a clock held high, and fb = not q4 is low.
* Releasing rstb lets stage 1 count: its q falls at the first rising clk edge after release.
* Ports: vdd vss; clk 2 GHz rail-to-rail CMOS from norva_div2 o; rstb from the logic's div_rstb (low: reset);
* fb 125 MHz rail-to-rail CMOS to norva_pfd fb and the logic (about 20 fF).
* All devices are the kit's 1.8 V core fets at minimum length 0.15 um (speed); no kit standard cells.
.subckt norva_div16 vdd vss clk rstb fb

* ---- reset inverter: rst = not rstb, drives the eight reset gates (about 10 fF); reset is static, so small.
* pfet 0.84 um: twice the nfet for equal edges; its load is static, so no speed needed
XMRP rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* nfet 0.42 um: minimum width
XMRN rst rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* ---- stage 1: clk 2 GHz (must toggle at 2.6 GHz at ss, 1.71 V, 90 C), output q1 at 1 GHz.
* Clock gates MP2 + MP3 + MN3 + MN4 = 4.9 um hold the clk input near 8 fF with the wire (limit 15 fF).
* MP1 1.5 um: D input of the p-latch; with MP2 in series it must raise a within half a clock (190 ps at 2.6 GHz)
XMP1_1 n1_1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
* MP2 1.5 um: clocked pfet of the p-latch, equal to MP1 (the series pair sets a's rise time)
XMP2_1 a1 clk n1_1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
* MN1 0.6 um: pulls a low when q is high; one device, so half the series pfets' width balances the edges
XMN1_1 a1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=1
* MPR 2.0 um: reset switch in the precharge path, on in service; wider than MP3 so precharge is barely slowed
XMPR_1 n2_1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* MP3 1.0 um: precharges b in the clock-low half; b only drives MP4 and MN5, so it need not be wide
XMP3_1 b1 clk n2_1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* MN2 1.2 um: discharges b (two in series with MN3) early in the clock-high half, the stage's critical edge
XMN2_1 b1 a1 n3_1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1
* MN3 1.2 um: clocked foot of the b evaluation, equal to MN2
XMN3_1 n3_1 clk vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1
* MNR 0.42 um: reset pull-down of b; static, so minimum width
XMNR_1 b1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* MP4 1.5 um: raises q1 after b falls; q1 carries its own D (2.1 um) and stage 2's clock gates (3.2 um)
XMP4_1 q1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
* MN4 1.2 um: clocked half of the q1 pull-down stack
XMN4_1 q1 clk n4_1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1
* MN5 1.2 um: lower half of the q1 pull-down stack, equal to MN4
XMN5_1 n4_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1

* ---- stage 2: clock q1 at 1 GHz, output q2 at 500 MHz; twice the time of stage 1, about two thirds its size.
* MP1 1.0 um: D input of the p-latch, half the time budget of stage 1 is twice as long
XMP1_2 n1_2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* MP2 1.0 um: clocked pfet of the p-latch, equal to MP1
XMP2_2 a2 q1 n1_2 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* MN1 0.42 um: pull-down of a, minimum width
XMN1_2 a2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* MPR 1.0 um: reset switch in the precharge path, on in service; wider than MP3
XMPR_2 n2_2 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* MP3 0.6 um: precharge of b, light load
XMP3_2 b2 q1 n2_2 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=1
* MN2 0.8 um: discharges b with MN3 in series
XMN2_2 b2 a2 n3_2 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=1
* MN3 0.8 um: clocked foot of the b evaluation, equal to MN2
XMN3_2 n3_2 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=1
* MNR 0.42 um: reset pull-down of b, static
XMNR_2 b2 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* MP4 1.0 um: raises q2, which carries its own D (1.4 um) and stage 3's clock gates (2.1 um)
XMP4_2 q2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* MN4 0.8 um: clocked half of the q2 pull-down stack
XMN4_2 q2 q1 n4_2 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=1
* MN5 0.8 um: lower half of the q2 pull-down stack, equal to MN4
XMN5_2 n4_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=1

* ---- stage 3: clock q2 at 500 MHz, output q3 at 250 MHz; a 1 ns half period, so minimum sizes
* (nfet 0.42 um, pfet 0.84 um for about equal edges).
* MP1 0.84 um: D input of the p-latch, minimum for equal edges
XMP1_3 n1_3 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* MP2 0.84 um: clocked pfet of the p-latch
XMP2_3 a3 q2 n1_3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* MN1 0.42 um: pull-down of a, minimum
XMN1_3 a3 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* MPR 0.84 um: reset switch in the precharge path, on in service
XMPR_3 n2_3 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* MP3 0.42 um: precharge of b, minimum
XMP3_3 b3 q2 n2_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* MN2 0.42 um: discharges b, minimum
XMN2_3 b3 a3 n3_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* MN3 0.42 um: clocked foot of the b evaluation, minimum
XMN3_3 n3_3 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* MNR 0.42 um: reset pull-down of b, static
XMNR_3 b3 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* MP4 0.84 um: raises q3, which carries its own D and stage 4's clock gates (2.1 um)
XMP4_3 q3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* MN4 0.42 um: clocked half of the q3 pull-down stack, minimum
XMN4_3 q3 q2 n4_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* MN5 0.42 um: lower half of the q3 pull-down stack, minimum
XMN5_3 n4_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* ---- stage 4: clock q3 at 250 MHz, output q4 at 125 MHz; same minimum sizes as stage 3.
* MP1 0.84 um: D input of the p-latch, minimum for equal edges
XMP1_4 n1_4 q4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* MP2 0.84 um: clocked pfet of the p-latch
XMP2_4 a4 q3 n1_4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* MN1 0.42 um: pull-down of a, minimum
XMN1_4 a4 q4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* MPR 0.84 um: reset switch in the precharge path, on in service
XMPR_4 n2_4 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* MP3 0.42 um: precharge of b, minimum
XMP3_4 b4 q3 n2_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* MN2 0.42 um: discharges b, minimum
XMN2_4 b4 a4 n3_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* MN3 0.42 um: clocked foot of the b evaluation, minimum
XMN3_4 n3_4 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* MNR 0.42 um: reset pull-down of b, static
XMNR_4 b4 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* MP4 0.84 um: raises q4, which carries its own D and the first buffer inverter (1.3 um)
XMP4_4 q4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* MN4 0.42 um: clocked half of the q4 pull-down stack, minimum
XMN4_4 q4 q3 n4_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* MN5 0.42 um: lower half of the q4 pull-down stack, minimum
XMN5_4 n4_4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* ---- output buffer: three inverters tapered by about 2.5, so fb = not q4 (low in reset) drives 20 fF
* (norva_pfd's flip-flop clock input and the logic, about 10 fF each) with sharp, single edges.
* inverter 1 pfet 0.84 um: minimum load on q4, twice the nfet for equal edges
XMB1P o1 q4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* inverter 1 nfet 0.42 um: minimum
XMB1N o1 q4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* inverter 2 pfet 2.0 um: taper of about 2.5 from inverter 1
XMB2P o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* inverter 2 nfet 1.0 um: half the pfet
XMB2N o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* inverter 3 pfet 4.0 um: drives 20 fF plus wire with edges near 50 ps at tt
XMB3P fb o2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* inverter 3 nfet 2.0 um: half the pfet
XMB3N fb o2 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

* wire load (estimate): the clk line from norva_div2 into the first stage's four clock gates
C_wclk clk vss 2f
* wire load (estimate): each stage's output to its successor's clock gates
C_wq1 q1 vss 1f
* wire load (estimate)
C_wq2 q2 vss 1f
* wire load (estimate)
C_wq3 q3 vss 1f
* wire load (estimate)
C_wq4 q4 vss 1f
.ends norva_div16
