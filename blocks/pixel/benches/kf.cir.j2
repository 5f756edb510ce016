* elpix pixel | SF flicker coefficient for the hand analysis: input-referred noise of the
* source follower alone at its bias point (kit model, mos_tt)
.lib cornerMOShv.lib mos_tt
XM vdd g s 0 sg13_hv_nmos w={{ w }} l={{ l }} ng=1 m=1
VDD vdd 0 3.3
VG g 0 dc {{ vg }} ac 1
IB s 0 {{ ibias }}
.control
noise v(s) VG dec 10 10 1e8
setplot noise1
write @RAW@ inoise_spectrum
.endc
.end
