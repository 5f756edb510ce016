* elpix pixel | single-pixel frame | {{ label }}
* The row-driver stimulus is one frame from drive.py. Bench-only sources: a charge packet
* into the storage channel SN during the hold (IINJ, q_inj electrons), and a photocurrent
* into the photodiode (IPH, q_light electrons spread over the light window). Both are ideal
* elements of the bench, not of the pixel.
{% include "harness.j2" %}
IINJ xpix.sn 0 PWL(0 0 {{ inj[0] }} 0 {{ inj[0] + 1e-9 }} {{ i_inj }} {{ inj[1] }} {{ i_inj }} {{ inj[1] + 1e-9 }} 0)
IPH xpix.pd 0 PWL(0 0 {{ light[0] }} 0 {{ light[0] + 1e-9 }} {{ i_light }} {{ light[1] }} {{ i_light }} {{ light[1] + 1e-9 }} 0)
{%- if pd_comp is defined %}
* bench-only: the dantenna model's DC reverse current at v(pd) injected back (gain.pd_leak_table),
* so the photodiode leaks as a real n+/p junction would (nearly nothing) - benches issue item 7
BPDC 0 xpix.pd I = pwl(v(xpix.pd), {{ pd_comp }})
{%- endif %}
{%- if seed is defined %}
* mismatch Monte Carlo: fixed seed, drawn at the reset (toolchain note: setseed + reset repeats)
{%- endif %}
.control
{%- if seed is defined %}
setseed {{ seed }}
reset
{%- endif %}
tran {{ step }} {{ tstop }} 0 {{ maxstep }}
write @RAW@ v(xpix.fg) v(col) v(xpix.sn) v(xpix.pd)
.endc
.end
