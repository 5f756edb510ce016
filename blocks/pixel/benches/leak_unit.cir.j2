* elpix pixel | unit junction leakage of the kit's HV NMOS diffusion (JUNCAP2) for the hand
* analysis (elpix size): three off devices (gate 0, drain = source = V), explicit geometry;
* their PSP103 operating-point junction currents per um^2 of area, per um of perimeter and
* per um of gate edge. M1/M2 differ only in the perimeter: the slope gives the STI-edge
* current per um of the perimeter the kit wrapper writes (pd = 2(W + z1)).
.lib cornerMOShv.lib {{ corner }}
.temp {{ temp }}
XM1 v g v 0 sg13_hv_nmos w=1u l=4u ng=1 m=1 ad=1p as=1p pd=2u ps=2u
XM2 v g v 0 sg13_hv_nmos w=1u l=4u ng=1 m=1 ad=1p as=1p pd=4u ps=4u
VV v 0 {{ v }}
VG g 0 0
.control
op
{%- for d in ("xm1", "xm2") %}
{%- for q in ("ijdbot", "ijdsti", "ijdgat", "ijsbot", "ijssti", "ijsgat") %}
let {{ d }}_{{ q }} = @n.{{ d }}.nsg13_hv_nmos[{{ q }}]
{%- endfor %}
{%- endfor %}
write @RAW@ {% for d in ("xm1", "xm2") %}{% for q in ("ijdbot", "ijdsti", "ijdgat", "ijsbot", "ijssti", "ijsgat") %}{{ d }}_{{ q }} {% endfor %}{% endfor %}
.endc
.end
