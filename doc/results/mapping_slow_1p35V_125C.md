# Yosys mapping at slow_1p35V_125C

`tests/cases/adder4.v` (top `adder4`) is synthesised by Yosys and mapped by `abc -liberty` onto `lib/combined/slow_1p35V_125C.lib`. The mapped netlist is proved equal to the design with `equiv_simple`, `equiv_induct` and `equiv_status -assert`, and OpenSTA times it with the per-cell Liberty of `lib/slow_1p35V_125C` at a 174 ps input transition and a 39 fF output load, with no wire parasitics.

| Check | Result |
| --- | --- |
| Yosys mapping | exit 0, no error or warning |
| Cells | 47 cells, each one of ours |
| Proof | 5 of 5 $equiv cells proven |
| OpenSTA, combined library alone | 7 cells, no warning |
| OpenSTA, mapped netlist | worst path b[0] to carry_out, 1241.0 ps |

| Cell | Count |
| --- | --- |
| sg13g2_a21oi_1 | 3 |
| sg13g2_inv_8 | 19 |
| sg13g2_nor2_2 | 24 |
| sg13g2_o21ai_1 | 1 |

Made by `make mapping` at commit 4587fb9.
