.include ota1.spice
.include int1_network.spice


.subckt integrator1 vdd vss csp csn outp outn vrefp vrefn vcm ibias phi1 phi1d phi2 phi2d dp dn rst
xota vdd vss sump sumn outp outn cmc vbcm vcmi ibias ota1
xnet vdd vss csp csn outp outn vrefp vrefn vcm phi1 phi1d phi2 phi2d dp dn rst sump sumn cmc vbcm vcmi int1_network
.ends integrator1
