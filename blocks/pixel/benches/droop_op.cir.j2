* elpix pixel | hold leakage into the storage node | {{ label }}
* The pixel as it sits during the hold (TX, TX2 off, AB on, FG held by RST at vhold, row
* not selected); a bench source holds SN at the level the transient found and reads the
* net current the node would otherwise integrate.
.lib cornerMOShv.lib {{ corner }}
.lib cornerDIO.lib dio_tt
.temp {{ temp }}
.include {{ pixel }}
VDD vdd 0 {{ vdd }}
VVRST vrst 0 {{ lv.vhold }}
VAB ab 0 {{ lv.vabh }}
VTX tx 0 0
VTX2 tx2 0 0
VRSTG rst 0 {{ lv.rst_on }}
VROW row 0 0
VCOL col 0 0.5
XPIX vdd 0 vrst ab tx tx2 rst row col pixel
VSN xpix.sn 0 {{ vsn }}
.control
op
write @RAW@ i(vsn) v(xpix.pd)
.endc
.end
