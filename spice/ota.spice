.subckt ota inp inn outp outn vcm ibias p1 p1b p2 p2b pd avdd vss

* INPUT PAIR AND TAIL
xtail tail ibias avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=20 m=20 $ 5 uA, twenty reference units
xinp foldn inp tail avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 as=3.48 ad=3.48 ps=24.58 pd=24.58 mult=8 m=8 $ weak inversion for gm/Id
xinn foldp inn tail avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 as=3.48 ad=3.48 ps=24.58 pd=24.58 mult=8 m=8 $ weak inversion for gm/Id

* FOLDED CASCODE
xtopp srcp ibias avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=3 m=3 $ 0.75 uA, three reference units
xtopn srcn ibias avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=3 m=3 $ 0.75 uA, three reference units
xcasp outp vcasp srcp avdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ cascode, moderate L for output resistance
xcasn outn vcasp srcn avdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ cascode, moderate L for output resistance
xcnp outp vcasn foldp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ cascode, moderate L for output resistance
xcnn outn vcasn foldn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ cascode, moderate L for output resistance
xsinkp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 mult=13 m=13 $ 3.25 uA, thirteen units of the vbn diode
xsinkn foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 mult=13 m=13 $ 3.25 uA, thirteen units of the vbn diode

* BIAS BRANCHES
xref ibias ibias avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=2 m=2 $ reference diode, 0.5 uA
xfeedn vbn ibias avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=2 m=2 $ 0.5 uA into vbn diode
xdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 mult=2 m=2 $ two sink units, long L for output resistance
xfeedc vcasn ibias avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 0.25 uA
xbcn vcasn vcasn lown vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ cascode current density
xbln lown vcasn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ triode, sets sink drain voltage
xfeedp vcasp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ 0.25 uA, one sink unit
xbcp vcasp vcasp lowp avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ cascode current density
xblp lowp vcasp avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ triode, sets top source drain voltage

* SWITCHED-CAPACITOR CMFB
xcsensep cmfb outp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=6 m=6 $ 6 Cu sense, a light load on the output
xcsensen cmfb outn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=6 m=6 $ 6 Cu sense, a light load on the output
xcrefp topp botp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=12 m=12 $ 12 Cu refresh, twice the sense for fast convergence
xcrefn topn botn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=12 m=12 $ 12 Cu refresh, twice the sense for fast convergence
xsop1 outp p2 botp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum L, switch
xsop2 outp p2b botp avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum L, switch
xson1 outn p2 botn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum L, switch
xson2 outn p2b botn avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum L, switch
xsvp1 vcm p1 botp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum L, switch
xsvp2 vcm p1b botp avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum L, switch
xsvn1 vcm p1 botn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum L, switch
xsvn2 vcm p1b botn avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum L, switch
xstp topp p2 cmfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum L, low-side switch
xstn topn p2 cmfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum L, low-side switch
xsbp topp p1 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum L, low-side switch
xsbn topn p1 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum L, low-side switch

* POWER-DOWN
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum L, static inverter
xpdp pdb pd avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum L, static inverter
xclref ibias pdb avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum L, clamp
xclcasp vcasp pdb avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum L, clamp
xclvbn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum L, clamp
xclcasn vcasn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum L, clamp
xclcmfb cmfb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum L, clamp
* Outputs are grounded in power-down together with cmfb, so the sense capacitors wake
* with no charge instead of a full vcm error that the CMFB would need many clocks to remove.
xclop outp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum L, clamp
xclon outn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum L, clamp

.ends
