* model bins in the layout of the kit's combined models, out of order on purpose
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0

Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} ad = {ad} as = {as}
.ends

.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1

Msky130_fd_pr__nfet_01v8_lvt  d g s b nlowvt_model l = {l} w = {w}
.ends

.model nshort_model.1 nmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5

.model nshort_model.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5

.model nshort_model.3 nmos
+ level = 54 lmin = 1E-6 lmax = 2E-6 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5

.model nshort_model.4 nmos
+ level = 54 lmin = 1.8E-7 lmax = 5E-7 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5

.model nshort_model.5 nmos
+ level = 54 lmin = 8E-6 lmax = 2.02E-5 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5

.model nlowvt_model.1 nmos
+ level = 54 lmin = 1E-6 lmax = 2E-6 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5

.model nlowvt_model.2 nmos
+ level = 54 lmin = 3.5E-7 lmax = 1E-6 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5
