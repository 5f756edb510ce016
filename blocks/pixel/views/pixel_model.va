// elpix pixel: behavioural model of the 7T global-shutter pixel with in-pixel CDS.
// Compiled by OpenVAF (`elpix views`), loaded in ngspice as an OSDI device; parameters
// are fitted to the transistor-level benches (pixel_model_params.toml).
//
// Structure (one lumped element per transistor of the schematic, no kit model):
//   AB, TX, TX2, ROW, SF : symmetric EKV-like charge-sheet channels
//                          I = k*(sp(vp - vs)^2 - sp(vp - vd)^2),  vp = (vg - vt)/n,
//                          sp(x) = s*ln(1 + exp(x/s)) (smooth from weak to strong inversion)
//   RST                  : the same channel for a PMOS (voltages mirrored about VDD)
//   SG (storage gate)    : MOS capacitor between FG and SN, gate charge
//                          Qg = cox*n*sp(vp - v(sn)) + cdep*(v(fg) - v(sn))
//                          -> the channel empties into depletion when TX2 clears SN, and the
//                          floating gate rises by the charge removed over its total capacitance
//                          (the CDS gain); a lowered TX2 level stalls the clear (partial readout)
//   capacitors           : FG to VSS, SF gate-source (bootstrap), gate overlaps (feedthrough),
//                          SN and PD junctions; PD dark current (the kit's dantenna leakage)
// Port order: the pixel's LVS pins, then the internal nodes FG, SN, PD (the benches probe and
// inject there; the wrapper subckt keeps them internal).
`include "disciplines.vams"
`include "constants.vams"

module pixel_va(vdd, vss, vrst, ab, tx, tx2, rst, row, col, fg, sn, pd);
  inout vdd, vss, vrst, ab, tx, tx2, rst, row, col, fg, sn, pd;
  electrical vdd, vss, vrst, ab, tx, tx2, rst, row, col, fg, sn, pd, sfo;

  // storage gate
  parameter real cox    = 7e-15  from (0:inf);   // F, inversion capacitance of MSG
  parameter real cdep   = 0.5e-15   from [0:inf);   // F, gate capacitance with the channel empty
  parameter real vt_sg  = 0.8;                    // V, threshold of the storage gate
  parameter real n_sg   = 1.27     from (0:inf);
  parameter real cfg    = 4.9e-15  from (0:inf);   // F, FG to VSS (SF drain side, RST, wiring)
  parameter real cj_sn  = 0.5e-15   from (0:inf);   // F, SN junction
  // clear device TX2 (VDD -> SN)
  parameter real vt_tx2 = 0.7;
  parameter real n_tx2  = 1.1     from (0:inf);
  parameter real k_tx2  = 2e-6    from (0:inf);   // A/V^2
  parameter real c_tx2  = 0.2e-15 from [0:inf);   // F, TX2 gate overlap onto SN
  // transfer TX (PD <-> SN) and anti-blooming AB (VDD -> PD)
  parameter real vt_tx  = 0.85;
  parameter real n_tx   = 1.3     from (0:inf);
  parameter real k_tx   = 2e-6    from (0:inf);
  parameter real c_tx   = 0.2e-15 from [0:inf);
  parameter real vt_ab  = 0.85;
  parameter real n_ab   = 1.3     from (0:inf);
  parameter real k_ab   = 10e-6   from (0:inf);
  parameter real c_pd   = 15e-15  from (0:inf);   // F, photodiode
  parameter real i_pd   = 0       from [0:inf);   // A, photodiode dark current (dantenna model)
  // reset RST (PMOS, VRST <-> FG, bulk VDD)
  parameter real vt_rst = 0.9;
  parameter real n_rst  = 1.3     from (0:inf);
  parameter real k_rst  = 5e-6    from (0:inf);
  parameter real c_rst  = 0.07e-15 from [0:inf);   // F, RST gate overlap onto FG
  // source follower SF (VDD -> SFO) and row select ROW (SFO -> COL)
  parameter real vt_sf  = 0.525;
  parameter real n_sf   = 1.17     from (0:inf);
  parameter real k_sf   = 100e-6  from (0:inf);
  parameter real c_gs   = 1.5e-15   from [0:inf);   // F, SF gate to source (bootstrapped)
  parameter real vt_row = 0.8;
  parameter real n_row  = 1.2     from (0:inf);
  parameter real k_row  = 100e-6  from (0:inf);
  parameter real c_sfo  = 5e-15   from (0:inf);
  parameter real s      = 0.035   from (0:inf);   // V, weak-inversion smoothing (~n*kT/q)
  parameter real gl     = 1e-15   from [0:inf);   // S, numerical leak of the internal nodes (1.6 fA at 1.6 V)

  analog function real sp;
    input x, w; real x, w;
    sp = (x / w > 40) ? x : w * ln(1 + exp(x / w));
  endfunction

  analog function real chan;     // symmetric channel current d -> s
    input vg, vd, vs, vt, n, k, w; real vg, vd, vs, vt, n, k, w;
    real vp;
    begin
      vp = (vg - vt) / n;
      chan = k * (pow(sp(vp - vs, w), 2) - pow(sp(vp - vd, w), 2));
    end
  endfunction

  real vss0, qg;

  analog begin
    vss0 = V(vss);
    // storage gate MOS capacitor and the FG / SN / PD capacitances
    qg = cox * n_sg * sp((V(fg, vss) - vt_sg) / n_sg - V(sn, vss), s) + cdep * V(fg, sn);
    I(fg, sn) <+ ddt(qg);
    I(fg, vss) <+ ddt(cfg * V(fg, vss));
    I(sn, vss) <+ ddt(cj_sn * V(sn, vss));
    I(pd, vss) <+ ddt(c_pd * V(pd, vss)) + i_pd;
    I(fg, sfo) <+ ddt(c_gs * V(fg, sfo));
    I(sfo, vss) <+ ddt(c_sfo * V(sfo, vss)) + gl * V(sfo, vss);
    I(fg, vss) <+ gl * V(fg, vss);
    I(sn, vss) <+ gl * V(sn, vss);
    I(pd, vss) <+ gl * V(pd, vss);
    I(tx2, sn) <+ ddt(c_tx2 * V(tx2, sn));
    I(tx, sn)  <+ ddt(c_tx * V(tx, sn));
    I(rst, fg) <+ ddt(c_rst * V(rst, fg));
    // channels (voltages from VSS; RST mirrored about VDD)
    I(vdd, sn)  <+ chan(V(tx2, vss), V(vdd, vss), V(sn, vss), vt_tx2, n_tx2, k_tx2, s);
    I(sn, pd)   <+ chan(V(tx, vss), V(sn, vss), V(pd, vss), vt_tx, n_tx, k_tx, s);
    I(vdd, pd)  <+ chan(V(ab, vss), V(vdd, vss), V(pd, vss), vt_ab, n_ab, k_ab, s);
    I(fg, vrst) <+ -chan(V(vdd, rst), V(vdd, fg), V(vdd, vrst), vt_rst, n_rst, k_rst, s);
    I(vdd, sfo) <+ chan(V(fg, vss), V(vdd, vss), V(sfo, vss), vt_sf, n_sf, k_sf, s);
    I(sfo, col) <+ chan(V(row, vss), V(sfo, vss), V(col, vss), vt_row, n_row, k_row, s);
  end
endmodule
