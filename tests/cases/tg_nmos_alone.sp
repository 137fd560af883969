* Lone HV NMOS of the minimum gate

XM1 D G S B sg13_hv_nmos w=0.3u l=0.45u ng=1

VG G 0 {vdd}
VBODY B 0 0

* D and S sit 2.5 mV either side of the common level CM
VCM CM 0 1.0
VD D CM 2.5m
VS S CM -2.5m

.control
set num_threads=1
dc VCM 1.0 1.25 0.25

* report Vds and the drain current at each level
let vds_v = v(D)[0] - v(S)[0]
let id = abs(i(VD))
let id_1v00_a = id[0]
let id_1v25_a = id[1]
echo "vds_v = $&vds_v"
echo "id_1v00_a = $&id_1v00_a"
echo "id_1v25_a = $&id_1v25_a"
.endc

.end
