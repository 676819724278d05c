.subckt div_tspc vdd vss d ck q
* sampling stage
XM1 s1 d vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM2 a ck s1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM3 a d vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* precharge stage, pull-down wider than the output stage's to keep the held-low output from dipping
XM4 b ck vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM5 b a s2 vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM6 s2 ck vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
* output stage
XM7 c b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM8 c ck s3 vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86
XM9 s3 b vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86
XM10 q c vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM11 q c vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
* wire estimates
Cw1 a vss 0.3f
Cw2 b vss 0.3f
Cw3 c vss 0.3f
.ends

.subckt div_tspc_and vdd vss d1 d2 ck q
* sampling stage, a is the nand of d1 and d2
XM1 s1 d1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM2 s1 d2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM3 a ck s1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM4 a d1 s0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM5 s0 d2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* precharge stage
XM6 b ck vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM7 b a s2 vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM8 s2 ck vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
* output stage
XM9 c b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM10 c ck s3 vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86
XM11 s3 b vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86
XM12 q c vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM13 q c vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
* wire estimates
Cw1 a vss 0.3f
Cw2 b vss 0.3f
Cw3 c vss 0.3f
.ends

.subckt div_dff vdd vss d ck ckn q qb
* master, open while ck is low
* the master is open for only one ring cycle, so its drivers must flip it well inside that
XM1 di d vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM2 di d vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XM3 dt di vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM4 dt di vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XM5 m ckn dt vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM6 m ck dt vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM7 mb ckn di vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM8 mb ck di vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* weak keepers, long so that the drivers win through the gates
XM9 mb m vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM10 mb m vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM11 m mb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM12 m mb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* slave, both rails written at once so that q and qb switch together
* ckn must switch a stage ahead of ck, because a late pfet gate holds back the rising rail and skews qb against q
XM13 sd mb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM14 sd mb vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XM15 sdb m vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM16 sdb m vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XM17 s ck sd vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM18 s ckn sd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XM19 sb ck sdb vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM20 sb ckn sdb vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XM21 sb s vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM22 sb s vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM23 s sb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM24 s sb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* matched output inverters, sized for a detector input and 8 fF of wire
XM25 q sb vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM26 q sb vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1 ad=0.731 as=0.731 pd=5.62 ps=5.62
XM27 qb s vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM28 qb s vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1 ad=0.731 as=0.731 pd=5.62 ps=5.62
* wire estimates
Cw1 s vss 0.5f
Cw2 sb vss 0.5f
.ends

.subckt div vdd vss ck ref ratio1 ratio0 fb fb_b fb_clk win good
* clock buffer, small first stage to load the ring tap lightly
XM1 ckn ck vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM2 ckn ck vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM3 ckp ckn vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM4 ckp ckn vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* 2/3 prescaler, q1 high for one ring cycle in every prescaler cycle
Xp1 vdd vss d1 ckp q1 div_tspc
Xp2 vdd vss q1 swallow ckp x div_tspc_and
XM5 g1_p q1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM6 d1 x g1_p vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM7 d1 q1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM8 d1 x vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* swallow decode, none for 00, count 0 for 01, counts 0 and 1 for 1x
XM9 ratio0_b ratio0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM10 ratio0_b ratio0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM11 g3_p ratio0_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM12 first c0 g3_p vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM13 first ratio0_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM14 first c0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM15 g4_p ratio1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM16 swallow_b first g4_p vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM17 swallow_b ratio1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM18 swallow_b first vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM19 g2_p c1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM20 swallow swallow_b g2_p vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM21 swallow c1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM22 swallow swallow_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* counter clock, on the fall of q1
XM23 q1b q1 vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM24 q1b q1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1 ad=0.731 as=0.731 pd=5.62 ps=5.62

* two-bit count of prescaler cycles
* the count moves on the fall of q1, so the swallow decode has a whole prescaler cycle to settle
Xc0 vdd vss c0b q1b c0 div_tspc
Xc1 vdd vss c1d q1b c1 div_tspc
XM25 c0b c0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM26 c0b c0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM27 c1b c1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM28 c1b c1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM29 g5_p c1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM30 g5_p c0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM31 c1d c1b g5_p vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM32 c1d c0b g5_p vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM33 c1d c1 g5_n1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM34 g5_n1 c0 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM35 c1d c1b g5_n2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM36 g5_n2 c0b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM37 last_b c0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM38 last_b c1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM39 last_b c0 g6_n vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM40 g6_n c1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM41 last last_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM42 last last_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* toggle stage, fb and fb_b from one flip-flop
* q1 serves as its inverted clock because it switches a stage ahead of q1b
XM43 g7_p fb vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM44 g7_p last vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM45 fbd fb_b g7_p vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM46 fbd last_b g7_p vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM47 fbd fb g7_n1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM48 g7_n1 last vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM49 fbd fb_b g7_n2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM50 g7_n2 last_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xfb vdd vss fbd q1b q1 fb fb_b div_dff

* fb_clk buffer and its dummy on fb_b
XM51 fbi fb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM52 fbi fb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM53 fb_clk fbi vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM54 fb_clk fbi vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XM55 fbi_dummy fb_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM56 fbi_dummy fb_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM57 fbo_dummy fbi_dummy vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM58 fbo_dummy fbi_dummy vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* lock window, set on the rise of q1 that starts the last count before fb rises and cleared on the next
XM59 q1d q1b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM60 q1d q1b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM61 g8_p last_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM62 wd fb_clk g8_p vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XM63 wd last_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM64 wd fb_clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xwin vdd vss wd q1d win div_tspc

* good, win captured on the reference's rise and re-latched on its fall
* good then moves half a reference period from the rise on which the logic samples it, so
* neither the launch delay nor the logic's clock tree can race it
XM65 refn ref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM66 refn ref vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* refp clocks one flip-flop and is the early clock of the other, so it is twice refn
XM67 refp refn vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM68 refp refn vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
* ref_low clocks the re-latch, and refp is its early clock a stage ahead
XM69 ref_low refp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM70 ref_low refp vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xcapture vdd vss win refp refn captured captured_b div_dff
Xgood vdd vss captured ref_low refp good good_b div_dff

* wire estimates
Cw1 ckp vss 2f
Cw2 q1 vss 1f
Cw3 q1b vss 2f
Cw4 q1d vss 1f
Cw5 c0 vss 1f
Cw6 c1 vss 1f
Cw7 swallow vss 1f
Cw8 fbd vss 0.5f
Cw9 wd vss 0.5f
Cw10 refp vss 1f
Cw11 refn vss 1f
Cw12 ref_low vss 1f
Cw13 captured vss 0.5f
.ends
