# Icarus 13 called every code unknown: $isunknown of a concatenation

**Seen:** the DCO model (model/rnm/dco_rnm.sv) stopped at time 0 with "unknown code" although
every bit it printed was 0 or 1 (en=1 lp=0 band=010 fine=0100101100 prop=1 rband=01).

**Cause:** in Icarus Verilog 13.0, `$isunknown({a, b})` returns 1 for a concatenation of known
signals. A six-line bench showed it: `$isunknown({en, b})` = 1 with en = 1 and b = 3'd2, while
`$isunknown(en) || $isunknown(b)` = 0, `$isunknown` of a single vector holding the same bits = 0,
and `(^{en, b}) === 1'bx` = 0 (and 1 for a vector holding an x).

**Fix:** the models and benches test a concatenation with the reduction xor, `(^{...}) === 1'bx`,
which is x exactly when a bit is x or z; `$isunknown` is used only on single vectors.
