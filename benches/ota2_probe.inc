* the second amplifier and its network held in phi2, cs2 on the virtual ground, wired as in
* integrator2. Like ota1_probe, 1e12 H inductors from servos set the operating point that the
* held switches leave open and are open at every frequency of interest: the virtual grounds at
* vcm less half the output error from xd, and the sink gate at ibias plus the output
* common-mode error, as the refresh caps set it.
.subckt ota2_probe vdd vss params: vd=0 xd=0
vcms vcmsrc 0 {vcm}
rcm vcmsrc vcm 10
ib vdd ibias 10u
xota vdd vss xn xp outp outn ibias cmc ota2
xnet vdd vss vcm vcm outp outn vcm ibias vss vss vdd vdd vss gp gn cmcn int2_network
vzp gp xp dc 0 ac {vd/2}
vzn gn xn dc 0 ac {-vd/2}
vzc cmcn cmc dc 0
lsp gp svp 1e12
bsp svp 0 v = v(vcm) + (v(outp) - v(outn) - xd) / 2
lsn gn svn 1e12
bsn svn 0 v = v(vcm) - (v(outp) - v(outn) - xd) / 2
lcm cmcn svc 1e12
bcm svc 0 v = min(v(vdd), max(0, v(ibias) + (v(outp) + v(outn)) / 2 - v(vcm)))
.ends ota2_probe
