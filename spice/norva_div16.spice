*------------------------------------------------------------------------------
* norva_div16.spice: four TSPC divide-by-2 stages, reset, output buffer
*------------------------------------------------------------------------------
* Stage: the nine-transistor TSPC flip-flop with q fed back to D (p-latch
* MP1 MP2 MN1, precharge MP3 MN2 MN3, n-latch MP4 MN4 MN5); q toggles on each
* rising clock. Reset holds every q high, so fb = not q4 is low.
.subckt norva_div16 vdd vss clk rstb fb

*------------------------------------------------------------------------------
* reset inverter
*------------------------------------------------------------------------------
XMRP   rst   rstb vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static load: small
XMRN   rst   rstb vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

*------------------------------------------------------------------------------
* stage 1: clk 2 GHz in, q1 1 GHz out (2.6 GHz at ss)
*------------------------------------------------------------------------------
XMP1_1 n1_1  q1   vdd  vdd sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ raises a in 190 ps with MP2
XMP2_1 a1    clk  n1_1 vdd sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ equal to MP1
XMN1_1 a1    q1   vss  vss sky130_fd_pr__nfet_01v8  w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78  $ half the series pfets
XMPR_1 n2_1  rst  vdd  vdd sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ reset switch, wider than MP3
XMP3_1 b1    clk  n2_1 vdd sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ precharge: light load on b
XMN2_1 b1    a1   n3_1 vss sky130_fd_pr__nfet_01v8  w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98  $ critical edge: b falls
XMN3_1 n3_1  clk  vss  vss sky130_fd_pr__nfet_01v8  w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98  $ equal to MN2
XMNR_1 b1    rst  vss  vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static: minimum
XMP4_1 q1    b1   vdd  vdd sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ own D and stage 2's clock
XMN4_1 q1    clk  n4_1 vss sky130_fd_pr__nfet_01v8  w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98  $ q pull-down stack
XMN5_1 n4_1  b1   vss  vss sky130_fd_pr__nfet_01v8  w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98  $ equal to MN4

*------------------------------------------------------------------------------
* stage 2: q1 in, q2 500 MHz out; about two thirds of stage 1
*------------------------------------------------------------------------------
XMP1_2 n1_2  q2   vdd  vdd sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ twice the time of stage 1
XMP2_2 a2    q1   n1_2 vdd sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ equal to MP1
XMN1_2 a2    q2   vss  vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMPR_2 n2_2  rst  vdd  vdd sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ wider than MP3
XMP3_2 b2    q1   n2_2 vdd sky130_fd_pr__pfet_01v8  w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78  $ light load
XMN2_2 b2    a2   n3_2 vss sky130_fd_pr__nfet_01v8  w=0.8  l=0.15 ad=0.232  as=0.232  pd=2.18 ps=2.18  $ b falls
XMN3_2 n3_2  q1   vss  vss sky130_fd_pr__nfet_01v8  w=0.8  l=0.15 ad=0.232  as=0.232  pd=2.18 ps=2.18  $ equal to MN2
XMNR_2 b2    rst  vss  vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMP4_2 q2    b2   vdd  vdd sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ own D and stage 3's clock
XMN4_2 q2    q1   n4_2 vss sky130_fd_pr__nfet_01v8  w=0.8  l=0.15 ad=0.232  as=0.232  pd=2.18 ps=2.18  $ q pull-down stack
XMN5_2 n4_2  b2   vss  vss sky130_fd_pr__nfet_01v8  w=0.8  l=0.15 ad=0.232  as=0.232  pd=2.18 ps=2.18  $ equal to MN4

*------------------------------------------------------------------------------
* stages 3 and 4: 250 and 125 MHz out; minimum sizes, pfets 2x for equal edges
*------------------------------------------------------------------------------
XMP1_3 n1_3  q3   vdd  vdd sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2_3 a3    q2   n1_3 vdd sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN1_3 a3    q3   vss  vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR_3 n2_3  rst  vdd  vdd sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP3_3 b3    q2   n2_3 vdd sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2_3 b3    a3   n3_3 vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3_3 n3_3  q2   vss  vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR_3 b3    rst  vss  vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4_3 q3    b3   vdd  vdd sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN4_3 q3    q2   n4_3 vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN5_3 n4_3  b3   vss  vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMP1_4 n1_4  q4   vdd  vdd sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2_4 a4    q3   n1_4 vdd sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN1_4 a4    q4   vss  vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR_4 n2_4  rst  vdd  vdd sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP3_4 b4    q3   n2_4 vdd sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2_4 b4    a4   n3_4 vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3_4 n3_4  q3   vss  vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR_4 b4    rst  vss  vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4_4 q4    b4   vdd  vdd sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN4_4 q4    q3   n4_4 vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN5_4 n4_4  b4   vss  vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*------------------------------------------------------------------------------
* output buffer: fb = not q4, taper about 2.5
*------------------------------------------------------------------------------
XMB1P  o1    q4   vdd  vdd sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum load on q4
XMB1N  o1    q4   vss  vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMB2P  o2    o1   vdd  vdd sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ taper 2.5
XMB2N  o2    o1   vss  vss sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ half the pfet
XMB3P  fb    o2   vdd  vdd sky130_fd_pr__pfet_01v8  w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58  $ 20 fF with 50 ps edges
XMB3N  fb    o2   vss  vss sky130_fd_pr__nfet_01v8  w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ half the pfet

*------------------------------------------------------------------------------
* wire loads (estimate)
*------------------------------------------------------------------------------
C_wclk  clk   vss  2f    $ estimate: from norva_div2 to four clock gates
C_wrstb rstb  vss  1f    $ estimate
C_wrst  rst   vss  3f    $ estimate: crosses all four stages
C_wq1   q1    vss  1f    $ estimate: to the next stage's clock gates
C_wq2   q2    vss  1f    $ estimate
C_wq3   q3    vss  1f    $ estimate
C_wq4   q4    vss  1f    $ estimate
C_wfb   fb    vss  3f    $ estimate: to norva_pfd and the logic

.ends norva_div16
