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
{%- for s in seeds %}
VNZ nz 0 {{ recs[s] }}
{%- endfor %}
RNZ nz 0 1k
BNSF vdd xpix.sfo I = v(nz) * v(row) / {{ vrowh }}
.control
{%- for s in seeds %}
tran {{ "%.6g"|format(nt) }} {{ tstop }} 0 {{ "%.6g"|format(nt) }}
write @RAW_f{{ s }}@ v(col) v(xpix.fg)
{%- endfor %}
write @RAW@ v(col)
.endc
.end
