* ============================================================================
* standin_bank.spice         ideal binary capacitor bank
* ============================================================================
* Element values are global parameters from the test header. Each bit's
* capacitor returns to vss through bank_ron while its code pin is high. The
* switches are behavioural conductances, since ngspice's switch keeps its
* off state into an AC analysis.

.subckt dulna_bank tank code3 code2 code1 code0 vdd vss
Cfix   tank  vss   {bank_c0}
C0     tank  b0    {bank_step}
C1     tank  b1    {2*bank_step}
C2     tank  b2    {4*bank_step}
C3     tank  b3    {8*bank_step}
B0     b0    vss   I = v(b0)*(u(v(code0) - {vdd/2})/{bank_ron} + 1e-12)
B1     b1    vss   I = v(b1)*(u(v(code1) - {vdd/2})/{bank_ron} + 1e-12)
B2     b2    vss   I = v(b2)*(u(v(code2) - {vdd/2})/{bank_ron} + 1e-12)
B3     b3    vss   I = v(b3)*(u(v(code3) - {vdd/2})/{bank_ron} + 1e-12)
.ends dulna_bank
