logic_char test: a bisection that ends without converging
* ----------------------------------------------------------------------------
* logic_search.sp       search figures with _converged = 0
* ----------------------------------------------------------------------------

Vavdd  avdd  0  {vdd}
Rload  avdd  0  1k

.control
op
let probe_ns        = 0.25
let probe_steps     = 12
let probe_converged = 0
print probe_ns probe_steps probe_converged
.endc

.end
