// Behavioural model of the Loubri reference: VREF from two base-emitter voltages and the loop's PTAT term.
`include "disciplines.vams"
`include "constants.vams"

module loubri_model(vref);
  output vref;
  electrical vref;

  // BASE-EMITTER VOLTAGES
  parameter real tr = 300.15;         // reference temperature, K (27 C)
  parameter real vg0 = 1.125;         // extrapolated bandgap voltage, V
  parameter real eta = 5.0;           // saturation current's temperature exponent
  parameter real m1 = 0.0;            // Q1's current exponent, I1 ~ T^m1
  parameter real m2 = 1.0;            // Q2's current exponent, I2 ~ T^m2
  parameter real vbe1r = 0.69;        // VBE1 at tr, nominal code
  parameter real vbe2r = 0.69;        // VBE2 at tr

  // WEIGHTS
  parameter real a1 = -5.25;          // -Rout/Rd by unit counts; solved on the loaded circuit
  parameter real a2 = 5.95;           // Rout*(1/R0 + 1/Rd) by unit counts; solved likewise
  parameter real a3 = 3.36;           // Rout/RP
  parameter real ard = -5.25;         // -Rout/Rd: how IM sees a shift of VBE1 (the code)
  parameter real n = 24.0;            // QB over Q2, as the loop sees it

  // TRIM
  parameter integer code = 31 from [0:63];
  parameter integer nominal = 31 from [0:63];
  parameter real fixed = 56.0;        // DAC units always into Q1
  parameter real fdac = 1.0;          // the DAC's part of Q1's current, nominal code
  parameter real hrd = 0.0;           // 2/(Rd*I1): the Rd currents' pull on Q1, 1/V

  // OP-AMP OFFSET
  parameter real vos = 0.0;           // op-amp offset, V(B) over V(A), V
  parameter real gos = 13.9;          // offset gain: VREF falls by gos*vos (budget bench, tt)

  real t, vt, vbe1, vbe2, vnom, share, x;
  integer k;

  analog function real dac;
    input c;
    integer c;
    dac = 0.75 * (c % 2) + 1.5 * ((c / 2) % 2) + 3.0 * ((c / 4) % 2)
        + 6.0 * ((c / 8) % 2) + 12.0 * ((c / 16) % 2) + 24.0 * ((c / 32) % 2);
  endfunction

  analog begin
    t = $temperature;
    vt = `P_K * t / `P_Q;

    // VBE(T) = VG0 - (VG0 - VBE(Tr))*T/Tr - (eta - m)*VT*ln(T/Tr)
    vbe1 = vg0 - (vg0 - vbe1r) * t / tr - (eta - m1) * vt * ln(t / tr);
    vbe2 = vg0 - (vg0 - vbe2r) * t / tr - (eta - m2) * vt * ln(t / tr);

    // VREF = a1*VBE1 + a2*VBE2 + a3*VT*ln(N), at the nominal code
    vnom = a1 * vbe1 + a2 * vbe2 + a3 * vt * ln(n) - gos * vos;

    // the code moves the DAC's share of Q1's current; the DAC follows IM, so its
    // part scales with VREF, and the Rd currents into E1 fall as VBE1 rises:
    // I1/I1n = fdac*share*V/Vn - (fdac - 1) - hrd*x, x = VT*ln(I1/I1n), V = Vn + ard*x
    share = (fixed + dac(code)) / (fixed + dac(nominal));
    x = 0.0;
    for (k = 0; k < 40; k = k + 1)
      x = vt * ln(fdac * share * (1 + ard * x / vnom) - (fdac - 1) - hrd * x);

    V(vref) <+ vnom + ard * x;
  end
endmodule
