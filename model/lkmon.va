// Behavioural model of the leakage monitor: three flags against the replica leakage.
// Continuous, without events. Its parameters are fitted at one corner from block runs
// by the model testbench (benches/model.py), which writes them as a .model card.
//
// monitored current   Imon = X(T, VNW) * Irep / 1000
// sense-current trip   Ik   = Wk * tau(code) * (1 + dk(T, IREF)) * IREF
// flag                 Vk   = VDD/2 * (1 + tanh(ln(Imon / Ik) / w)), times the enable
//
// X is the magnifier's share of its design value (core and servo), Wk the design window
// (1.3, 1, 0.75), tau the trim gain against the default code 011, and dk the trip offset
// of the sense chain (mirror and comparator).

`include "constants.vams"
`include "disciplines.vams"

module lkmon(VDD, VSS, VNW, IREF, EN, TRIM2, TRIM1, TRIM0, FLAG_HI, FLAG_NOM, FLAG_LO, REP);
  inout VDD, VSS, VNW, IREF, EN, TRIM2, TRIM1, TRIM0, FLAG_HI, FLAG_NOM, FLAG_LO, REP;
  electrical VDD, VSS, VNW, IREF, EN, TRIM2, TRIM1, TRIM0, FLAG_HI, FLAG_NOM, FLAG_LO, REP;

  // current inputs: IREF and the replica leakage (REP) are sunk through small resistances
  parameter real rref = 1e3 from (0:inf);
  parameter real rrep = 1.0 from (0:inf);
  parameter real ifloor = 1e-18 from (0:inf);

  // magnification surface: ln X = sum of xij * t^i * v^j, t = (T - tc) / ts, v = (VNW - vc) / vs
  parameter real tc = 50.0;
  parameter real ts = 50.0 from (0:inf);
  parameter real vc = 1.5;
  parameter real vs = 0.3 from (0:inf);
  parameter real x00 = 0.0;
  parameter real x10 = 0.0;
  parameter real x20 = 0.0;
  parameter real x01 = 0.0;
  parameter real x11 = 0.0;
  parameter real x21 = 0.0;
  parameter real x02 = 0.0;
  parameter real x12 = 0.0;
  parameter real x22 = 0.0;

  // design windows and the trim gain per code step against code 011 (design 1/12)
  parameter real whi = 1.3 from (0:inf);
  parameter real wnom = 1.0 from (0:inf);
  parameter real wlo = 0.75 from (0:inf);
  parameter real trimstep = 0.08333333 from [0:0.14);

  // trip offsets: dk = dk0 + dkt * t + dku * u + dktu * t * u, u = log10(IREF / ic) / us
  parameter real ic = 158e-9 from (0:inf);
  parameter real us = 1.5 from (0:inf);
  parameter real dhi0 = 0.0;
  parameter real dhit = 0.0;
  parameter real dhiu = 0.0;
  parameter real dhitu = 0.0;
  parameter real dnom0 = 0.0;
  parameter real dnomt = 0.0;
  parameter real dnomu = 0.0;
  parameter real dnomtu = 0.0;
  parameter real dlo0 = 0.0;
  parameter real dlot = 0.0;
  parameter real dlou = 0.0;
  parameter real dlotu = 0.0;

  // width of each flag's transition in ln of the monitored current, and of the logic inputs in VDD
  parameter real w = 0.01 from (0:inf);
  parameter real wlogic = 0.05 from (0:inf);

  (* desc = "magnification against the design value" *) real x;
  (* desc = "trim code read from the pins" *) real code;
  (* desc = "replica leakage at the 1.3x trip", units = "A" *) real trip_hi;
  (* desc = "replica leakage at the 1x trip", units = "A" *) real trip_nom;
  (* desc = "replica leakage at the 0.75x trip", units = "A" *) real trip_lo;

  real supply, t, v, u, irep, iref, imon, tau, en, ihi, inom, ilo;

  analog begin
    I(IREF, VSS) <+ V(IREF, VSS) / rref;
    I(REP, VSS) <+ V(REP, VSS) / rrep;
    iref = 0.5 * (V(IREF, VSS) / rref + sqrt(pow(V(IREF, VSS) / rref, 2) + 4 * ifloor * ifloor));
    irep = 0.5 * (V(REP, VSS) / rrep + sqrt(pow(V(REP, VSS) / rrep, 2) + 4 * ifloor * ifloor));
    supply = 0.5 * (V(VDD, VSS) + sqrt(pow(V(VDD, VSS), 2) + 1e-4));

    // magnifier
    t = ($temperature - `P_CELSIUS0 - tc) / ts;
    v = (V(VNW, VSS) - vc) / vs;
    x = exp(x00 + x10 * t + x20 * t * t
            + (x01 + x11 * t + x21 * t * t) * v
            + (x02 + x12 * t + x22 * t * t) * v * v);
    imon = x * irep / 1000;

    // trim code and enable as smooth logic levels
    code = 4 * 0.5 * (1 + tanh((V(TRIM2, VSS) / supply - 0.5) / wlogic))
         + 2 * 0.5 * (1 + tanh((V(TRIM1, VSS) / supply - 0.5) / wlogic))
         + 0.5 * (1 + tanh((V(TRIM0, VSS) / supply - 0.5) / wlogic));
    en = 0.5 * (1 + tanh((V(EN, VSS) / supply - 0.5) / wlogic));
    tau = 1 + trimstep * (code - 3);

    // sense-current trips
    u = ln(iref / ic) / (ln(10) * us);
    ihi = whi * tau * (1 + dhi0 + dhit * t + dhiu * u + dhitu * t * u) * iref;
    inom = wnom * tau * (1 + dnom0 + dnomt * t + dnomu * u + dnomtu * t * u) * iref;
    ilo = wlo * tau * (1 + dlo0 + dlot * t + dlou * u + dlotu * t * u) * iref;
    trip_hi = 1000 * ihi / x;
    trip_nom = 1000 * inom / x;
    trip_lo = 1000 * ilo / x;

    V(FLAG_HI, VSS) <+ en * V(VDD, VSS) / 2 * (1 + tanh(ln(imon / ihi) / w));
    V(FLAG_NOM, VSS) <+ en * V(VDD, VSS) / 2 * (1 + tanh(ln(imon / inom) / w));
    V(FLAG_LO, VSS) <+ en * V(VDD, VSS) / 2 * (1 + tanh(ln(imon / ilo) / w));
  end
endmodule
