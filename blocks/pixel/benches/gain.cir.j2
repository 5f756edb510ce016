* elpix pixel | conversion-gain bench | {{ label }} | packet {{ q }} e-
* A charge packet of q electrons is injected into the storage channel SN during the hold
* (ideal current pulse: bench only); the row is read by CDS (SHR before, SHS after the
* TX2 clear). CG = slope of CDS(q) - CDS(0) against q, at SG (FG node) and at the column.
{% include "harness.j2" %}
IINJ xpix.sn 0 PWL(0 0 {{ t_on }} 0 {{ t_on + 1e-9 }} {{ i_inj }} {{ t_off }} {{ i_inj }} {{ t_off + 1e-9 }} 0)
{%- if seed is defined %}
* mismatch Monte Carlo: fixed seed, drawn at the reset (toolchain note: setseed + reset repeats)
{%- endif %}
.control
{%- if seed is defined %}
setseed {{ seed }}
reset
{%- endif %}
tran 2n {{ tstop }} 0 5n
write @RAW@ v(xpix.fg) v(col) v(xpix.sn) v(xpix.pd)
.endc
.end
