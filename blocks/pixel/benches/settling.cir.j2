* elpix pixel | column settling | {{ label }}
* Two pixels on one column (2 pF, 5 uA transistor sink). Pixel A holds a full-scale
* packet, pixel B is dark. A is read (SHR, TX2 clear, SHS); B's gate is already floating at
* its SHR level when the row select moves from A to B, so the column makes the whole
* full-scale-to-dark step at once. Bench-only: the packet source IINJ into A's storage.
.lib cornerMOShv.lib {{ corner }}
.lib cornerDIO.lib dio_tt
.temp {{ temp }}
.include {{ pixel }}
.options reltol=1e-4 vntol=1e-7 abstol=1e-15 chgtol=1e-18 method=gear
VDD vdd 0 {{ vdd }}
{%- for sig, pwl in drive.items() %}
V{{ sig }} {{ sig|lower }} 0 {{ pwl }}
{%- endfor %}
XA vdd 0 vrst ab tx tx2a rsta rowa col pixel
XB vdd 0 vrst ab tx tx2b rstb rowb col pixel
IREF vdd nref {{ ibias }}
XMREF nref nref 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
XMSNK col nref 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
CCOL col 0 {{ ccol }}
IINJ xa.sn 0 PWL(0 0 {{ inj[0] }} 0 {{ inj[0] + 1e-9 }} {{ i_inj }} {{ inj[1] }} {{ i_inj }} {{ inj[1] + 1e-9 }} 0)
.control
tran 1n {{ tstop }} 0 2n
write @RAW@ v(col) v(xa.fg) v(xb.fg)
.endc
.end
