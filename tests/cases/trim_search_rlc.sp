trim search on an RLC band-pass with a binary capacitor bank
.param inductance=10m
vband band 0 0
.include trim_search_rlc.inc
.include ../../benches/trim_search.inc
.control
echo "best_code = $&best_code"
echo "best_f0 = $&best_f0"
echo "best_gain = $&best_gain"
print code_f0[0] code_f0[31]
.endc
.end
