.include ota1.spice
.include int1_network.spice
.include int1_chopper.spice


.subckt integrator1 vdd vss csp csn outp outn vrefp vrefn vcm ibias phi1 phi1d phi2 phi2d dp dn rst chop
xgate vdd vss phi1 chop rst cia cha chab cib chb chbb rstl int1_chopgate
xchop vdd vss sump sumn gp gn op on outp outn cia cha chab cib chb chbb int1_chopper
xota vdd vss gp gn op on cmc vbcm vcmi ibias ota1
xnet vdd vss csp csn outp outn vrefp vrefn vcm phi1 phi1d phi2 phi2d dp dn rstl sump sumn cmc vbcm vcmi int1_network
.ends integrator1
