.subckt atc_div VDD VSS CKIN RSTN B0 B1 B2 B3 B4 T0 T1 T2 T3 DIV LD EARLYB

* CLOCK INPUT
Nci1 ckn CKIN VDD VDD pmos_rvt l=20n nfin=2 $ light load on the oscillator buffer tap
Nci2 ckn CKIN VSS VSS nmos_rvt l=20n nfin=2 $ light load on the oscillator buffer tap
Nci3 cki ckn VDD VDD pmos_rvt l=20n nfin=5 $ sharp edge into the cell's clocked gates
Nci4 cki ckn VSS VSS nmos_rvt l=20n nfin=5 $ sharp edge into the cell's clocked gates

* PRESCALER
* A sub-count of k cycles of ck1 is floor(count/2); its first ck1 cycle lasts
* three input cycles when the count is odd. The cell reads P one input cycle
* after the ck1 edge that starts a sub-count, and MODI (term) at that edge.
Xpre VDD VSS cki term psw ck1o modo atc_div23
Nck1 ck1b ck1o VDD VDD pmos_rvt l=20n nfin=4 $ nine flip-flops, 36 gate loads
Nck2 ck1b ck1o VSS VSS nmos_rvt l=20n nfin=4 $ nine flip-flops, 36 gate loads
Nck3 ck1 ck1b VDD VDD pmos_rvt l=20n nfin=4 $ nine flip-flops, 36 gate loads
Nck4 ck1 ck1b VSS VSS nmos_rvt l=20n nfin=4 $ nine flip-flops, 36 gate loads

* RESET SYNCHRONISER
* Two flops on ck1; the counter resets synchronously while run is low.
NFs1an RSTN ck1b Fs1m VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFs1ap RSTN ck1 Fs1m VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFs1i1p Fs1mb Fs1m VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFs1i1n Fs1mb Fs1m VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFs1i2p Fs1mf Fs1mb VDD VDD pmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFs1i2n Fs1mf Fs1mb VSS VSS nmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFs1bn Fs1mf ck1 Fs1m VSS nmos_rvt l=20n nfin=1 $ keeper pass gate
NFs1bp Fs1mf ck1b Fs1m VDD pmos_rvt l=20n nfin=1 $ keeper pass gate
NFs1cn Fs1mb ck1 s1b VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFs1cp Fs1mb ck1b s1b VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFs1i3p s1 s1b VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFs1i3n s1 s1b VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFs1i4p Fs1sf s1 VDD VDD pmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFs1i4n Fs1sf s1 VSS VSS nmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFs1dn Fs1sf ck1b s1b VSS nmos_rvt l=20n nfin=1 $ keeper pass gate
NFs1dp Fs1sf ck1 s1b VDD pmos_rvt l=20n nfin=1 $ keeper pass gate
NFs2an s1 ck1b Fs2m VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFs2ap s1 ck1 Fs2m VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFs2i1p Fs2mb Fs2m VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFs2i1n Fs2mb Fs2m VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFs2i2p Fs2mf Fs2mb VDD VDD pmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFs2i2n Fs2mf Fs2mb VSS VSS nmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFs2bn Fs2mf ck1 Fs2m VSS nmos_rvt l=20n nfin=1 $ keeper pass gate
NFs2bp Fs2mf ck1b Fs2m VDD pmos_rvt l=20n nfin=1 $ keeper pass gate
NFs2cn Fs2mb ck1 runb VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFs2cp Fs2mb ck1b runb VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFs2i3p run runb VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFs2i3n run runb VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFs2i4p Fs2sf run VDD VDD pmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFs2i4n Fs2sf run VSS VSS nmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFs2dn Fs2sf ck1b runb VSS nmos_rvt l=20n nfin=1 $ keeper pass gate
NFs2dp Fs2sf ck1 runb VDD pmos_rvt l=20n nfin=1 $ keeper pass gate

* COUNTER
* c counts ck1 cycles down to 1 (term). It resets to 1 in the tail phase, so
* the first ck1 edge after release starts a base count.
NGap1 ta c0 VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGap2 ta c1b VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGan1 ta c0 Gax VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGan2 Gax c1b VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGbp1 tb c2b VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGbp2 tb c3b VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGbn1 tb c2b Gbx VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGbn2 Gbx c3b VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGtp1 Gtx ta VDD VDD pmos_rvt l=20n nfin=2 $ drives the cell MODI and four gates
NGtp2 term tb Gtx VDD pmos_rvt l=20n nfin=2 $ drives the cell MODI and four gates
NGtn1 term ta VSS VSS nmos_rvt l=20n nfin=2 $ drives the cell MODI and four gates
NGtn2 term tb VSS VSS nmos_rvt l=20n nfin=2 $ drives the cell MODI and four gates
NGtbp termb term VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGtbn termb term VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGlbp1 lbb term VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGlbp2 lbb ph VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGlbn1 lbb term Glbx VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGlbn2 Glbx ph VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGlbip lb lbb VDD VDD pmos_rvt l=20n nfin=1 $ minimum, four gate loads
NGlbin lb lbb VSS VSS nmos_rvt l=20n nfin=1 $ minimum, four gate loads
NGltp1 ltb term VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGltp2 ltb phb VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGltn1 ltb term Gltx VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGltn2 Gltx phb VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGltip lt ltb VDD VDD pmos_rvt l=20n nfin=1 $ minimum, four gate loads
NGltin lt ltb VSS VSS nmos_rvt l=20n nfin=1 $ minimum, four gate loads
* count - 1
NGd1p1 Gd1x c1 VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGd1p2 Gd1x c0b VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGd1p3 d1 c1b Gd1x VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGd1p4 d1 c0 Gd1x VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGd1n1 d1 c1 Gd1a VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGd1n2 Gd1a c0b VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGd1n3 d1 c1b Gd1b VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGd1n4 Gd1b c0 VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGe01p1 Ge01x c1 VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGe01p2 e01 c0 Ge01x VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGe01n1 e01 c1 VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGe01n2 e01 c0 VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGe01bp1 e01b c1b VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGe01bp2 e01b c0b VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGe01bn1 e01b c1b Ge01bx VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGe01bn2 Ge01bx c0b VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGd2p1 Gd2x c2 VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGd2p2 Gd2x e01 VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGd2p3 d2 c2b Gd2x VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGd2p4 d2 e01b Gd2x VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGd2n1 d2 c2 Gd2a VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGd2n2 Gd2a e01 VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGd2n3 d2 c2b Gd2b VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGd2n4 Gd2b e01b VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGe012p1 Ge012x c2 VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGe012p2 Ge012y c1 Ge012x VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGe012p3 e012 c0 Ge012y VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGe012n1 e012 c2 VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGe012n2 e012 c1 VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGe012n3 e012 c0 VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGe012bp1 e012b c2b VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGe012bp2 e012b c1b VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGe012bp3 e012b c0b VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGe012bn1 e012b c2b Ge012bx VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGe012bn2 Ge012bx c1b Ge012by VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGe012bn3 Ge012by c0b VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGd3p1 Gd3x c3 VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGd3p2 Gd3x e012 VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGd3p3 d3 c3b Gd3x VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGd3p4 d3 e012b Gd3x VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGd3n1 d3 c3 Gd3a VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGd3n2 Gd3a e012 VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGd3n3 d3 c3b Gd3b VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGd3n4 Gd3b e012b VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
* load B[4:1] at a tail end, T[3:1] at a base end; g = !(next count)
NGg0p1 Gg0x lb VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg0p2 Gg0x B1 VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg0p3 Gg0y lt Gg0x VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg0p4 Gg0y T1 Gg0x VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg0p5 g0 c0b Gg0y VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg0n1 g0 lb Gg0a VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg0n2 Gg0a B1 VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg0n3 g0 lt Gg0b VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg0n4 Gg0b T1 VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg0n5 g0 c0b VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGr0p1 n0 g0 VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGr0p2 n0 run VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGr0n1 n0 g0 Gr0x VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGr0n2 Gr0x run VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg1p1 Gg1x lb VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg1p2 Gg1x B2 VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg1p3 Gg1y lt Gg1x VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg1p4 Gg1y T2 Gg1x VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg1p5 g1 d1 Gg1y VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg1n1 g1 lb Gg1a VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg1n2 Gg1a B2 VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg1n3 g1 lt Gg1b VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg1n4 Gg1b T2 VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg1n5 g1 d1 VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGr1p1 Gr1x g1 VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGr1p2 n1 runb Gr1x VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGr1n1 n1 g1 VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGr1n2 n1 runb VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg2p1 Gg2x lb VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg2p2 Gg2x B3 VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg2p3 Gg2y lt Gg2x VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg2p4 Gg2y T3 Gg2x VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg2p5 g2 d2 Gg2y VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg2n1 g2 lb Gg2a VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg2n2 Gg2a B3 VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg2n3 g2 lt Gg2b VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg2n4 Gg2b T3 VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg2n5 g2 d2 VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGr2p1 Gr2x g2 VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGr2p2 n2 runb Gr2x VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGr2n1 n2 g2 VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGr2n2 n2 runb VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg3p1 Gg3x lb VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg3p2 Gg3x B4 VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg3p3 g3 d3 Gg3x VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg3n1 g3 lb Gg3a VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg3n2 Gg3a B4 VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGg3n3 g3 d3 VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGr3p1 Gr3x g3 VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGr3p2 n3 runb Gr3x VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGr3n1 n3 g3 VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGr3n2 n3 runb VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NFc0an n0 ck1b Fc0m VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc0ap n0 ck1 Fc0m VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc0i1p Fc0mb Fc0m VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc0i1n Fc0mb Fc0m VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc0i2p Fc0mf Fc0mb VDD VDD pmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFc0i2n Fc0mf Fc0mb VSS VSS nmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFc0bn Fc0mf ck1 Fc0m VSS nmos_rvt l=20n nfin=1 $ keeper pass gate
NFc0bp Fc0mf ck1b Fc0m VDD pmos_rvt l=20n nfin=1 $ keeper pass gate
NFc0cn Fc0mb ck1 c0b VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc0cp Fc0mb ck1b c0b VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc0i3p c0 c0b VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc0i3n c0 c0b VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc0i4p Fc0sf c0 VDD VDD pmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFc0i4n Fc0sf c0 VSS VSS nmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFc0dn Fc0sf ck1b c0b VSS nmos_rvt l=20n nfin=1 $ keeper pass gate
NFc0dp Fc0sf ck1 c0b VDD pmos_rvt l=20n nfin=1 $ keeper pass gate
NFc1an n1 ck1b Fc1m VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc1ap n1 ck1 Fc1m VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc1i1p Fc1mb Fc1m VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc1i1n Fc1mb Fc1m VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc1i2p Fc1mf Fc1mb VDD VDD pmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFc1i2n Fc1mf Fc1mb VSS VSS nmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFc1bn Fc1mf ck1 Fc1m VSS nmos_rvt l=20n nfin=1 $ keeper pass gate
NFc1bp Fc1mf ck1b Fc1m VDD pmos_rvt l=20n nfin=1 $ keeper pass gate
NFc1cn Fc1mb ck1 c1b VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc1cp Fc1mb ck1b c1b VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc1i3p c1 c1b VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc1i3n c1 c1b VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc1i4p Fc1sf c1 VDD VDD pmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFc1i4n Fc1sf c1 VSS VSS nmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFc1dn Fc1sf ck1b c1b VSS nmos_rvt l=20n nfin=1 $ keeper pass gate
NFc1dp Fc1sf ck1 c1b VDD pmos_rvt l=20n nfin=1 $ keeper pass gate
NFc2an n2 ck1b Fc2m VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc2ap n2 ck1 Fc2m VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc2i1p Fc2mb Fc2m VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc2i1n Fc2mb Fc2m VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc2i2p Fc2mf Fc2mb VDD VDD pmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFc2i2n Fc2mf Fc2mb VSS VSS nmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFc2bn Fc2mf ck1 Fc2m VSS nmos_rvt l=20n nfin=1 $ keeper pass gate
NFc2bp Fc2mf ck1b Fc2m VDD pmos_rvt l=20n nfin=1 $ keeper pass gate
NFc2cn Fc2mb ck1 c2b VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc2cp Fc2mb ck1b c2b VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc2i3p c2 c2b VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc2i3n c2 c2b VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc2i4p Fc2sf c2 VDD VDD pmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFc2i4n Fc2sf c2 VSS VSS nmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFc2dn Fc2sf ck1b c2b VSS nmos_rvt l=20n nfin=1 $ keeper pass gate
NFc2dp Fc2sf ck1 c2b VDD pmos_rvt l=20n nfin=1 $ keeper pass gate
NFc3an n3 ck1b Fc3m VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc3ap n3 ck1 Fc3m VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc3i1p Fc3mb Fc3m VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc3i1n Fc3mb Fc3m VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc3i2p Fc3mf Fc3mb VDD VDD pmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFc3i2n Fc3mf Fc3mb VSS VSS nmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFc3bn Fc3mf ck1 Fc3m VSS nmos_rvt l=20n nfin=1 $ keeper pass gate
NFc3bp Fc3mf ck1b Fc3m VDD pmos_rvt l=20n nfin=1 $ keeper pass gate
NFc3cn Fc3mb ck1 c3b VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc3cp Fc3mb ck1b c3b VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc3i3p c3 c3b VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc3i3n c3 c3b VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFc3i4p Fc3sf c3 VDD VDD pmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFc3i4n Fc3sf c3 VSS VSS nmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFc3dn Fc3sf ck1b c3b VSS nmos_rvt l=20n nfin=1 $ keeper pass gate
NFc3dp Fc3sf ck1 c3b VDD pmos_rvt l=20n nfin=1 $ keeper pass gate

* PHASE
* ph is high in the tail; it toggles on term and resets high
NGxp1 Gxx ph VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGxp2 Gxx termb VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGxp3 phx phb Gxx VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGxp4 phx term Gxx VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGxn1 phx ph Gxa VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGxn2 Gxa termb VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGxn3 phx phb Gxb VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGxn4 Gxb term VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGphp1 nph run VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGphp2 nph phx VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGphn1 nph run Gphx VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGphn2 Gphx phx VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NFphan nph ck1b Fphm VSS nmos_rvt l=20n nfin=2 $ fast edge for DIV
NFphap nph ck1 Fphm VDD pmos_rvt l=20n nfin=2 $ fast edge for DIV
NFphi1p Fphmb Fphm VDD VDD pmos_rvt l=20n nfin=2 $ fast edge for DIV
NFphi1n Fphmb Fphm VSS VSS nmos_rvt l=20n nfin=2 $ fast edge for DIV
NFphi2p Fphmf Fphmb VDD VDD pmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFphi2n Fphmf Fphmb VSS VSS nmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFphbn Fphmf ck1 Fphm VSS nmos_rvt l=20n nfin=1 $ keeper pass gate
NFphbp Fphmf ck1b Fphm VDD pmos_rvt l=20n nfin=1 $ keeper pass gate
NFphcn Fphmb ck1 phb VSS nmos_rvt l=20n nfin=2 $ fast edge for DIV
NFphcp Fphmb ck1b phb VDD pmos_rvt l=20n nfin=2 $ fast edge for DIV
NFphi3p ph phb VDD VDD pmos_rvt l=20n nfin=2 $ fast edge for DIV
NFphi3n ph phb VSS VSS nmos_rvt l=20n nfin=2 $ fast edge for DIV
NFphi4p Fphsf ph VDD VDD pmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFphi4n Fphsf ph VSS VSS nmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFphdn Fphsf ck1b phb VSS nmos_rvt l=20n nfin=1 $ keeper pass gate
NFphdp Fphsf ck1 phb VDD pmos_rvt l=20n nfin=1 $ keeper pass gate

* SWALLOW BIT
* loads the bit of the phase that the next ck1 edge starts; only its value
* after a term edge reaches the cell, one input cycle later
NGsp1 Gsx phb VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGsp2 Gsx T0 VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGsp3 gs ph Gsx VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGsp4 gs B0 Gsx VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGsn1 gs phb Gsa VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGsn2 Gsa T0 VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGsn3 gs ph Gsb VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGsn4 Gsb B0 VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGsrp1 Gsrx gs VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGsrp2 nsw runb Gsrx VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGsrn1 nsw gs VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGsrn2 nsw runb VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NFswan nsw ck1b Fswm VSS nmos_rvt l=20n nfin=2 $ one-input-cycle path to the cell P
NFswap nsw ck1 Fswm VDD pmos_rvt l=20n nfin=2 $ one-input-cycle path to the cell P
NFswi1p Fswmb Fswm VDD VDD pmos_rvt l=20n nfin=2 $ one-input-cycle path to the cell P
NFswi1n Fswmb Fswm VSS VSS nmos_rvt l=20n nfin=2 $ one-input-cycle path to the cell P
NFswi2p Fswmf Fswmb VDD VDD pmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFswi2n Fswmf Fswmb VSS VSS nmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFswbn Fswmf ck1 Fswm VSS nmos_rvt l=20n nfin=1 $ keeper pass gate
NFswbp Fswmf ck1b Fswm VDD pmos_rvt l=20n nfin=1 $ keeper pass gate
NFswcn Fswmb ck1 pswb VSS nmos_rvt l=20n nfin=2 $ one-input-cycle path to the cell P
NFswcp Fswmb ck1b pswb VDD pmos_rvt l=20n nfin=2 $ one-input-cycle path to the cell P
NFswi3p swq pswb VDD VDD pmos_rvt l=20n nfin=2 $ one-input-cycle path to the cell P
NFswi3n swq pswb VSS VSS nmos_rvt l=20n nfin=2 $ one-input-cycle path to the cell P
NFswi4p Fswsf swq VDD VDD pmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFswi4n Fswsf swq VSS VSS nmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFswdn Fswsf ck1b pswb VSS nmos_rvt l=20n nfin=1 $ keeper pass gate
NFswdp Fswsf ck1 pswb VDD pmos_rvt l=20n nfin=1 $ keeper pass gate
NGpp psw pswb VDD VDD pmos_rvt l=20n nfin=2 $ drives the cell P within one input cycle
NGpn psw pswb VSS VSS nmos_rvt l=20n nfin=2 $ drives the cell P within one input cycle

* ARM AND OUTPUTS
* arm is set by the first base end after reset, so the first DIV edge closes a full period
NGa1p1 Ga1x arm VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGa1p2 ga lt Ga1x VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGa1n1 ga arm VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGa1n2 ga lt VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGa2p1 Ga2x ga VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGa2p2 narm runb Ga2x VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGa2n1 narm ga VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGa2n2 narm runb VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NFarman narm ck1b Farmm VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFarmap narm ck1 Farmm VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFarmi1p Farmmb Farmm VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFarmi1n Farmmb Farmm VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFarmi2p Farmmf Farmmb VDD VDD pmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFarmi2n Farmmf Farmmb VSS VSS nmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFarmbn Farmmf ck1 Farmm VSS nmos_rvt l=20n nfin=1 $ keeper pass gate
NFarmbp Farmmf ck1b Farmm VDD pmos_rvt l=20n nfin=1 $ keeper pass gate
NFarmcn Farmmb ck1 armb VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFarmcp Farmmb ck1b armb VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFarmi3p arm armb VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFarmi3n arm armb VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate flip-flop
NFarmi4p Farmsf arm VDD VDD pmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFarmi4n Farmsf arm VSS VSS nmos_rvt l=20n nfin=1 $ keeper behind a pass gate, no fight
NFarmdn Farmsf ck1b armb VSS nmos_rvt l=20n nfin=1 $ keeper pass gate
NFarmdp Farmsf ck1 armb VDD pmos_rvt l=20n nfin=1 $ keeper pass gate
NGdvp1 divb phb VDD VDD pmos_rvt l=20n nfin=2 $ fast edge for DIV
NGdvp2 divb arm VDD VDD pmos_rvt l=20n nfin=2 $ fast edge for DIV
NGdvp3 divb RSTN VDD VDD pmos_rvt l=20n nfin=2 $ fast edge for DIV
NGdvn1 divb phb Gdvx VSS nmos_rvt l=20n nfin=2 $ fast edge for DIV
NGdvn2 Gdvx arm Gdvy VSS nmos_rvt l=20n nfin=2 $ fast edge for DIV
NGdvn3 Gdvy RSTN VSS VSS nmos_rvt l=20n nfin=2 $ fast edge for DIV
NGdvop DIV divb VDD VDD pmos_rvt l=20n nfin=3 $ phase detector clock and logic load
NGdvon DIV divb VSS VSS nmos_rvt l=20n nfin=3 $ phase detector clock and logic load
* EARLYB is the complement of DIV from a gate of its own, one stage sooner and free
* of DIV's load, for the one-shot's first flip-flop. RSTN is left out: the phase flop
* already holds phb low in reset.
NGebp1 EARLYB phb VDD VDD pmos_rvt l=20n nfin=1 $ slow rise is harmless, light on phb
NGebp2 EARLYB arm VDD VDD pmos_rvt l=20n nfin=1 $ slow rise is harmless, light on phb
NGebn1 EARLYB phb Gebx VSS nmos_rvt l=20n nfin=4 $ fall sets the one-shot's setup slack
NGebn2 Gebx arm VSS VSS nmos_rvt l=20n nfin=4 $ fall sets the one-shot's setup slack
NGldp1 ldb ph VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGldp2 ldb arm VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGldp3 ldb RSTN VDD VDD pmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGldn1 ldb ph Gldx VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGldn2 Gldx arm Gldy VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGldn3 Gldy RSTN VSS VSS nmos_rvt l=20n nfin=1 $ minimum, ck1-rate logic
NGldop LD ldb VDD VDD pmos_rvt l=20n nfin=2 $ logic load
NGldon LD ldb VSS VSS nmos_rvt l=20n nfin=2 $ logic load

* WIRE LOADS
Cwa CKIN VSS {1f*wfac}
Cwb ckn VSS {0.15f*wfac}
Cwc cki VSS {1f*wfac}
Cwd ck1o VSS {0.15f*wfac}
Cwe modo VSS {0.15f*wfac}
Cw1 B0 VSS {1f*wfac}
Cw2 B1 VSS {1f*wfac}
Cw3 B2 VSS {1f*wfac}
Cw4 B3 VSS {1f*wfac}
Cw5 B4 VSS {1f*wfac}
Cw6 DIV VSS {1f*wfac}
Cw7 Farmm VSS {0.15f*wfac}
Cw8 Farmmb VSS {0.15f*wfac}
Cw9 Fc0m VSS {0.15f*wfac}
Cw10 Fc0mb VSS {0.15f*wfac}
Cw11 Fc1m VSS {0.15f*wfac}
Cw12 Fc1mb VSS {0.15f*wfac}
Cw13 Fc2m VSS {0.15f*wfac}
Cw14 Fc2mb VSS {0.15f*wfac}
Cw15 Fc3m VSS {0.15f*wfac}
Cw16 Fc3mb VSS {0.15f*wfac}
Cw17 Fphm VSS {0.15f*wfac}
Cw18 Fphmb VSS {0.15f*wfac}
Cw19 Fs1m VSS {0.15f*wfac}
Cw20 Fs1mb VSS {0.15f*wfac}
Cw21 Fs2m VSS {0.15f*wfac}
Cw22 Fs2mb VSS {0.15f*wfac}
Cw23 Fswm VSS {0.15f*wfac}
Cw24 Fswmb VSS {0.15f*wfac}
Cw25 LD VSS {1f*wfac}
Cw83 EARLYB VSS {1f*wfac}
Cw84 Gebx VSS {0.15f*wfac}
Cw26 RSTN VSS {1f*wfac}
Cw27 T0 VSS {1f*wfac}
Cw28 T1 VSS {1f*wfac}
Cw29 T2 VSS {1f*wfac}
Cw30 T3 VSS {1f*wfac}
Cw31 arm VSS {0.15f*wfac}
Cw32 armb VSS {0.15f*wfac}
Cw33 c0 VSS {0.15f*wfac}
Cw34 c0b VSS {0.15f*wfac}
Cw35 c1 VSS {0.15f*wfac}
Cw36 c1b VSS {0.15f*wfac}
Cw37 c2 VSS {0.15f*wfac}
Cw38 c2b VSS {0.15f*wfac}
Cw39 c3 VSS {0.15f*wfac}
Cw40 c3b VSS {0.15f*wfac}
Cw41 ck1 VSS {1f*wfac}
Cw42 ck1b VSS {1f*wfac}
Cw43 d1 VSS {0.15f*wfac}
Cw44 d2 VSS {0.15f*wfac}
Cw45 d3 VSS {0.15f*wfac}
Cw46 divb VSS {0.15f*wfac}
Cw47 e01 VSS {0.15f*wfac}
Cw48 e012 VSS {0.15f*wfac}
Cw49 e012b VSS {0.15f*wfac}
Cw50 e01b VSS {0.15f*wfac}
Cw51 g0 VSS {0.15f*wfac}
Cw52 g1 VSS {0.15f*wfac}
Cw53 g2 VSS {0.15f*wfac}
Cw54 g3 VSS {0.15f*wfac}
Cw55 ga VSS {0.15f*wfac}
Cw56 gs VSS {0.15f*wfac}
Cw57 lb VSS {0.15f*wfac}
Cw58 lbb VSS {0.15f*wfac}
Cw59 ldb VSS {0.15f*wfac}
Cw60 lt VSS {0.15f*wfac}
Cw61 ltb VSS {0.15f*wfac}
Cw62 n0 VSS {0.15f*wfac}
Cw63 n1 VSS {0.15f*wfac}
Cw64 n2 VSS {0.15f*wfac}
Cw65 n3 VSS {0.15f*wfac}
Cw66 narm VSS {0.15f*wfac}
Cw67 nph VSS {0.15f*wfac}
Cw68 nsw VSS {0.15f*wfac}
Cw69 ph VSS {0.15f*wfac}
Cw70 phb VSS {0.15f*wfac}
Cw71 phx VSS {0.15f*wfac}
Cw72 psw VSS {0.15f*wfac}
Cw73 pswb VSS {0.15f*wfac}
Cw74 run VSS {1f*wfac}
Cw75 runb VSS {1f*wfac}
Cw76 s1 VSS {0.15f*wfac}
Cw77 s1b VSS {0.15f*wfac}
Cw78 swq VSS {0.15f*wfac}
Cw79 ta VSS {0.15f*wfac}
Cw80 tb VSS {0.15f*wfac}
Cw81 term VSS {1f*wfac}
Cw82 termb VSS {0.15f*wfac}
.ends atc_div
