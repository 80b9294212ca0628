# mon_mux's park logic first moved the lane paths' delay

- Seen: the first park logic of mon_mux (an OAI21 giving sXk4b = NOT(sX3 AND NOT(sX2 AND sX1))
  straight onto the gate of pair 4's level-2 PMOS enable, Nq*pe4) moved the in8 -> a and in9 -> a
  delay by 0.168 and 0.193 ps against the mux without it (design run, tt, 2026-12-20: the mux alone,
  the old and new netlists side by side on the same 4 GHz inputs, outputs into nfin 11 inverters);
  codes 0..7 moved by 0.1 fs.
- Cause: that gate, static, is coupled to the toggling common node Xc through the enable device's
  gate-drain capacitance. The select inverter that drove it before holds it through one nfin 1
  device; the OAI's output held it through two nfin 1 devices in series, so it bounced more with
  each edge of Xc, and the pair's pull-up moved with it.
- Fix: the decode is an AOI21 (sXk4 = NOT(sX3b OR (sX2 AND sX1))) followed by an nfin 1 inverter,
  the same drive as before on that gate. In the same run the in8/in9 delays then agree with the mux
  without park logic to 1 fs, codes 0 and 3 to 0.1 fs, and code 15 holds a and b within -22 to
  +41 uV of 0 V (cells/mon_mux.sch).
