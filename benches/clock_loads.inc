* clock loads of the rest of the modulator, 1 pf a phase
xl1a phi1 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl1b phi1 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl1c phi1 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl1d phi1 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl2a phi1b vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl2b phi1b vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl2c phi1b vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl2d phi1b vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl3a phi1d vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl3b phi1d vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl3c phi1d vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl3d phi1d vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl4a phi1db vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl4b phi1db vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl4c phi1db vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl4d phi1db vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl5a phi2 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl5b phi2 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl5c phi2 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl5d phi2 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl6a phi2b vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl6b phi2b vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl6c phi2b vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl6d phi2b vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl7a phi2d vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl7b phi2d vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl7c phi2d vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl7d phi2d vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl8a phi2db vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl8b phi2db vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl8c phi2db vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl8d phi2db vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
