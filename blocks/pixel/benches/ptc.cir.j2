* elpix pixel | photon-transfer frame | {{ label }}
* One frame of drive.py. Bench-only sources (ideal elements of the bench, not of the pixel):
*   IPH   photo-charge {{ "%.6g"|format(q_pd) }} e- into the photodiode over the light window
*         (ptc.py: the frame's Poisson draw plus its PD barrier-event charges)
*   IN1   {{ "%.6g"|format(q_n1) }} e- into xpix.{{ cnode }} (the node TX2 clears) after the pre-transfer clear (its kT/2C charge)
*   IN2   {{ "%.6g"|format(q_n2) }} e- into xpix.{{ cnode }} after the readout TX2 clear (its kT/2C charge)
{%- if rec is not none %}
*   BNSF  the readout noise record of this frame (noise.noise_record, seed {{ seed }}), as the
*         noise bench's transient: a current into xpix.sfo gated by the row select
{%- endif %}
{% include "harness.j2" %}
{%- macro pulse(name, node, win, i) %}
{{ name }} {{ node }} 0 PWL(0 0 {{ win[0] }} 0 {{ win[0] + 1e-9 }} {{ i }} {{ win[1] }} {{ i }} {{ win[1] + 1e-9 }} 0)
{%- endmacro %}
{{ pulse("IPH", "xpix.pd", light, i_pd) }}
{{ pulse("IN1", "xpix." ~ cnode, win1, i_n1) }}
{{ pulse("IN2", "xpix." ~ cnode, win2, i_n2) }}
{%- if rec is not none %}
VNZ nz 0 {{ rec }}
RNZ nz 0 1k
BNSF vdd xpix.sfo I = v(nz) * v(row) / {{ vrowh }}
{%- endif %}
.control
tran {{ step }} {{ tstop }} 0 {{ maxstep }}
let cn = v(xpix.{{ cnode }})
write @RAW@ v(xpix.fg) v(col) v(xpix.sn) v(xpix.pd) cn
.endc
.end
