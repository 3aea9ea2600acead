trim search in band 1 on an RLC band-pass with four times the inductance
.param inductance=40m
vband band 0 1.8
.include trim_search_rlc.inc
.include ../../benches/trim_search.inc
.control
echo "best_code = $&best_code"
echo "best_f0 = $&best_f0"
echo "best_gain = $&best_gain"
print code_f0[0] code_f0[31]
.endc
.end
