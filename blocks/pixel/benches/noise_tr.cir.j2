* elpix pixel | read-noise bench, transient part | {{ label }} | frames {{ seeds|join(",") }}
* The dark frame of drive.py (no charge), the floating gate floating as in the real readout,
* with the pixel's whole readout noise put back as one bench current source BNSF from VDD
* into the SF source node xpix.sfo (in parallel with the SF channel; the cell netlist is
* not modified). Size from the .noise run at this PVT point, column noise referred to a
* current at SFO, fitted W_i + K_i / f^alpha (noise.py):
*   (VNZ in volts = amps of BNSF)
*   white  NA   = {{ "%.4g"|format(na) }} A rms per sample, NT = {{ "%.5g"|format(nt) }} s -> 2 NA^2 NT = {{ "%.4g"|format(2*na*na*nt) }} A^2/Hz
*   1/f    NAMP = {{ "%.4g"|format(namp) }} A, NALPHA = {{ "%.4g"|format(alpha) }} -> 2 NAMP^2 NT / (2 pi f NT)^NALPHA A^2/Hz
* One frame per process; the frame's seed draws its white and 1/f record (numpy).
{% include "harness.j2" %}
* The source is gated by the row select: INSF = v(nz) * v(row) / vrowh. The SF and the sink
* carry their bias current, and so their noise, only while the row is selected; an ungated
* source drove the row-off SF (no current, no gm) and its floating source node by volts and
* left frame-to-frame charge errors in SN through the transfer (seen in the first cut).
* The record is TRNOISE({{ "%.6g"|format(na) }} {{ "%.6g"|format(nt) }} {{ "%.6g"|format(alpha) }} {{ "%.6g"|format(namp) }}) drawn by numpy
* from the frame's seed (noise.noise_record): ngspice's TRNOISE did not repeat run to run.
{%- if det is defined %}
* pass 1 of the total temporal noise: no noise source; channel currents saved
.control
save v(col) v(xpix.pd) v(xpix.sn){% for k, d in det.items() %} @n.xpix.{{ d[0] }}.nsg13_hv_nmos[ids]{% endfor %}
tran 2n {{ tstop }} 0 5n
{%- for k, d in det.items() %}
let {{ k }} = @n.xpix.{{ d[0] }}.nsg13_hv_nmos[ids]
{%- endfor %}
write @RAW@ v(col) v(xpix.pd) v(xpix.sn){% for k in det %} {{ k }}{% endfor %}
.endc
.end
{%- else %}
{%- for s in seeds %}
VNZ nz 0 {{ recs[s] }}
{%- endfor %}
RNZ nz 0 1k
BNSF vdd xpix.sfo I = v(nz) * v(row) / {{ vrowh }}
{%- if shot is defined %}
* charge-domain noise: shot noise 2q|I(t)| across the barrier channels (noise.shot_records)
{%- for k, d in barriers.items() %}
ISH{{ k|upper }} {{ "vdd" if d[1] == "vdd" else "xpix." ~ d[1] }} {{ "vdd" if d[2] == "vdd" else "xpix." ~ d[2] }} {{ shot[k] }}
{%- endfor %}
{%- endif %}
.control
{%- for s in seeds %}
tran {{ "%.6g"|format(nt) }} {{ tstop }} 0 {{ "%.6g"|format(nt) }}
write @RAW_f{{ s }}@ v(col) v(xpix.fg)
{%- endfor %}
write @RAW@ v(col)
.endc
.end
{%- endif %}
