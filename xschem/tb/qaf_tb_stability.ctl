.control
set num_threads=1
op

* differential drive, 1 V between inp and inn
ac dec 40 1g 300g
let differential = -i(vinp)
let differential_us = 1e6*real(differential)
let least_differential_us = vecmin(differential_us)
echo "least_differential_us = $&least_differential_us"

* common-mode drive, 1 V on both inputs, the current of both
alter vinp acmag = 1
alter vinn acmag = 1
alter vinn acphase = 0
ac dec 40 1g 300g
let common = -(i(vinp) + i(vinn))
let common_us = 1e6*real(common)
let least_common_mode_us = vecmin(common_us)
echo "least_common_mode_us = $&least_common_mode_us"
.endc
