// Behavioural model of the ganmatch LNA: input match, cascode gain, noise and bias against code.

`include "constants.vams"
`include "disciplines.vams"

module ganmatch_lna(rfin, rfout, gnd);
  inout rfin, rfout, gnd;
  electrical rfin, rfout, gnd;
  electrical g1, lg_mid, b1, bi, ei, e1, ls_mid, ed, ed_bank, ed_rt, ed_byp;
  electrical bp, casc, b2, e2, c2, ld_mid, lsh_mid, vdd, vb, vcas;

  // BIAS AGAINST CODE
  parameter real code = 16 from [0:31];
  parameter real fixed = 48 from (0:inf);          // DAC fixed part, in units
  parameter real iu = 3.1e-6 from (0:inf);         // DAC unit current at tref
  parameter real ratio = 25 from (0:inf);          // Q1 against the reference transistor
  parameter real tref = 300.15 from (0:inf);

  // INPUT DEVICE Q1, ALL UNITS TOGETHER
  parameter real nf = 1.02 from [1:2];
  parameter real beta = 300 from (1:inf);
  parameter real tf = 0.2e-12 from [0:inf);        // transit time, diffusion charge tf*Ic
  parameter real cje = 0.2e-12 from [0:inf);       // depletion part of Cbe
  parameter real cbc = 0.1e-12 from [0:inf);
  parameter real cbeo = 20e-15 from [0:inf);       // base-emitter overlap, fixed
  parameter real cbco = 60e-15 from [0:inf);       // base-collector overlap, fixed
  parameter real cbep = 0.1e-12 from [0:inf);      // parasitic pnp, base to its own base
  parameter real ccs = 0.1e-12 from [0:inf);
  parameter real rbp = 0.2 from (0:inf);           // parasitic pnp's base, to the collector
  parameter real rb = 1 from (0:inf);
  parameter real re = 0.3 from (0:inf);
  parameter real is = 1e-15 from (0:inf);

  // CASCODE Q2
  parameter real is2 = 1e-16 from (0:inf);
  parameter real nf2 = 1.02 from [1:2];
  parameter real beta2 = 300 from (1:inf);
  parameter real rb2 = 15 from (0:inf);
  parameter real re2 = 5 from (0:inf);
  parameter real cbe2 = 0.1e-12 from [0:inf);
  parameter real cbc2 = 0.02e-12 from [0:inf);
  parameter real ccs2 = 0.02e-12 from [0:inf);
  parameter real vsat = 0.1 from (0:inf);          // knee of Q2's soft saturation
  parameter real vsmooth = 0.01 from (0:inf);
  parameter real vcas_dc = 1.4;
  parameter real vdda = 1.8;

  // PASSIVES
  parameter real cin = 8.4e-12 from (0:inf);
  parameter real lsh = 15e-9 from (0:inf);
  parameter real lg = 5.4e-9 from (0:inf);
  parameter real cex = 0.6e-12 from [0:inf);
  parameter real ls = 0.38e-9 from (0:inf);
  parameter real cbyp = 176e-12 from (0:inf);
  parameter real rbyp = 3 from (0:inf);
  parameter real lbank = 68e-12 from [0:inf);
  parameter real rwed = 0.05 from (0:inf);
  parameter real rdeg = 60 from (0:inf);
  parameter real rfeed = 5e3 from (0:inf);
  parameter real ld = 1e-9 from (0:inf);
  parameter real ct = 3.4e-12 from (0:inf);
  parameter real rq = 252 from (0:inf);
  parameter real cout = 1.26e-12 from (0:inf);
  parameter real qcoil = 15 from (0:inf);
  parameter real fcoil = 2.45e9 from (0:inf);      // the coils' loss is their value here
  parameter real c_esd_in = 50e-15 from [0:inf);   // ESD pair at RFIN, both diodes
  parameter real c_esd_out = 50e-15 from [0:inf);  // ESD pair at RFOUT

  // WIRING, ESTIMATED OR EXTRACTED
  parameter real cw_in = 15e-15 from [0:inf);
  parameter real cw_out = 15e-15 from [0:inf);
  parameter real cw_b = 0 from [0:inf);
  parameter real cw_be = 0 from [0:inf);
  parameter real cw_bc = 0 from [0:inf);
  parameter real cw_e = 0 from [0:inf);
  parameter real cw_ed = 10e-15 from [0:inf);
  parameter real cw_c = 0 from [0:inf);
  parameter real cw_c2 = 0 from [0:inf);

  (* desc = "collector current of Q1", units = "A" *) real ic;
  (* desc = "collector current that the code sets", units = "A" *) real ic_dc;
  real vt, ib, vbias, ic2, ib2, vce2, rlsh, rlg, rls, rld, kt4;

  analog begin
    vt = $vt;
    kt4 = 4 * `P_K * $temperature;

    // Ic = Iu(T) (fixed + code) ratio, with Iu proportional to absolute temperature
    ic_dc = iu * ($temperature / tref) * (fixed + code) * ratio;

    rlsh = `M_TWO_PI * fcoil * lsh / qcoil;
    rlg = `M_TWO_PI * fcoil * lg / qcoil;
    rls = `M_TWO_PI * fcoil * ls / qcoil;
    rld = `M_TWO_PI * fcoil * ld / qcoil;

    // The base voltage that carries ic_dc through Q1 and every DC path around it.
    vbias = nf * vt * ln(ic_dc / is) + (re + rls + rdeg) * ic_dc * (1 + 1 / beta) + (rb + rfeed) * ic_dc / beta;

    // SUPPLIES AND BIAS
    V(vdd, gnd) <+ vdda;
    V(vcas, gnd) <+ vcas_dc;
    V(vb, gnd) <+ vbias;
    I(vb, b1) <+ V(vb, b1) / rfeed;
    I(vb, b1) <+ white_noise(kt4 / rfeed, "rfeed");

    // INPUT NETWORK
    // The ESD pair and the shunt coil to ground, Cin in series, then Lg into the base.
    I(rfin, gnd) <+ (cw_in + c_esd_in) * ddt(V(rfin, gnd));
    V(rfin, lsh_mid) <+ lsh * ddt(I(rfin, lsh_mid));
    I(lsh_mid, gnd) <+ V(lsh_mid, gnd) / rlsh;
    I(lsh_mid, gnd) <+ white_noise(kt4 / rlsh, "lsh");
    I(rfin, g1) <+ cin * ddt(V(rfin, g1));
    V(g1, lg_mid) <+ lg * ddt(I(g1, lg_mid));
    I(lg_mid, b1) <+ V(lg_mid, b1) / rlg;
    I(lg_mid, b1) <+ white_noise(kt4 / rlg, "lg");

    // Q1
    // Re(Zin) = gm Ls / (Cbe + Cex) = wT Ls comes out of these branches, and rb adds to it.
    I(b1, gnd) <+ cw_b * ddt(V(b1, gnd));
    I(b1, e1) <+ (cex + cbeo + cw_be) * ddt(V(b1, e1));
    I(b1, casc) <+ (cbco + cw_bc) * ddt(V(b1, casc));
    I(b1, bi) <+ V(b1, bi) / rb;
    I(b1, bi) <+ white_noise(kt4 / rb, "rb");
    ic = is * limexp(V(bi, ei) / (nf * vt));
    ib = ic / beta;
    I(casc, ei) <+ ic;
    I(bi, ei) <+ ib;
    I(bi, ei) <+ ddt(cje * V(bi, ei) + tf * ic);
    I(bi, casc) <+ cbc * ddt(V(bi, casc));
    I(b1, bp) <+ cbep * ddt(V(b1, bp));
    I(bp, gnd) <+ ccs * ddt(V(bp, gnd));
    I(bp, casc) <+ V(bp, casc) / rbp;
    I(bp, casc) <+ white_noise(kt4 / rbp, "rbp");
    I(casc, ei) <+ white_noise(2 * `P_Q * ic, "ic");
    I(bi, ei) <+ white_noise(2 * `P_Q * ib, "ib");
    I(ei, e1) <+ V(ei, e1) / re;
    I(ei, e1) <+ white_noise(kt4 / re, "re");

    // DEGENERATION
    // Re carries the bias, Rbyp and Cbyp bypass it at RF, and Ls sets the real part.
    I(e1, gnd) <+ cw_e * ddt(V(e1, gnd));
    V(e1, ls_mid) <+ ls * ddt(I(e1, ls_mid));
    I(ls_mid, ed) <+ V(ls_mid, ed) / rls;
    I(ls_mid, ed) <+ white_noise(kt4 / rls, "ls");
    I(ed, gnd) <+ cw_ed * ddt(V(ed, gnd));
    I(ed, gnd) <+ V(ed, gnd) / rdeg;
    I(ed, gnd) <+ white_noise(kt4 / rdeg, "re_bypassed");
    I(ed, ed_bank) <+ V(ed, ed_bank) / rwed;
    V(ed_bank, ed_rt) <+ lbank * ddt(I(ed_bank, ed_rt));
    I(ed_rt, ed_byp) <+ V(ed_rt, ed_byp) / rbyp;
    I(ed_rt, ed_byp) <+ white_noise(kt4 / rbyp, "rbyp");
    I(ed_byp, gnd) <+ cbyp * ddt(V(ed_byp, gnd));

    // CASCODE Q2
    // Its current falls away softly as VCE nears zero, which sets the output's compression.
    // VCE is floored by a soft-plus. OpenVAF gave wrong small-signal results with
    // max() and with tanh() of a square-root floor.
    I(casc, gnd) <+ cw_c * ddt(V(casc, gnd));
    I(casc, e2) <+ V(casc, e2) / re2;
    I(casc, e2) <+ white_noise(kt4 / re2, "re2");
    I(vcas, b2) <+ V(vcas, b2) / rb2;
    I(vcas, b2) <+ white_noise(kt4 / rb2, "rb2");
    vce2 = vsmooth * ln(1 + exp(V(c2, e2) / vsmooth));
    ic2 = is2 * limexp(V(b2, e2) / (nf2 * vt)) * tanh(vce2 / vsat);
    ib2 = is2 * limexp(V(b2, e2) / (nf2 * vt)) / beta2;
    I(c2, e2) <+ ic2;
    I(c2, e2) <+ white_noise(2 * `P_Q * ic2, "ic2");
    I(b2, e2) <+ ib2;
    I(b2, e2) <+ white_noise(2 * `P_Q * ib2, "ib2");
    I(b2, e2) <+ cbe2 * ddt(V(b2, e2));
    I(c2, b2) <+ cbc2 * ddt(V(c2, b2));
    I(c2, gnd) <+ (ccs2 + cw_c2) * ddt(V(c2, gnd));

    // OUTPUT TANK AND MATCH
    V(vdd, ld_mid) <+ ld * ddt(I(vdd, ld_mid));
    I(ld_mid, c2) <+ V(ld_mid, c2) / rld;
    I(ld_mid, c2) <+ white_noise(kt4 / rld, "ld");
    I(c2, vdd) <+ ct * ddt(V(c2, vdd));
    I(c2, vdd) <+ V(c2, vdd) / rq;
    I(c2, vdd) <+ white_noise(kt4 / rq, "rq");
    I(c2, rfout) <+ cout * ddt(V(c2, rfout));
    I(rfout, gnd) <+ (cw_out + c_esd_out) * ddt(V(rfout, gnd));
  end
endmodule
