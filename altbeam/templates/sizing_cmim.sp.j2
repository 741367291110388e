* cap_cmim capacitance at f0 for two sides
{% for line in models %}{{ line }}
{% endfor %}
V1 a 0 dc 0 ac 1
V2 b 0 dc 0 ac 1
XC1 a 0 cap_cmim w={{ small }}u l={{ small }}u m=1
XC2 b 0 cap_cmim w={{ large }}u l={{ large }}u m=1
.control
set num_threads=1
ac lin 1 {{ frequency }} {{ frequency }}
let c_small = imag(-i(v1))/(2*pi*{{ frequency }})
let c_large = imag(-i(v2))/(2*pi*{{ frequency }})
echo "c_small = $&c_small"
echo "c_large = $&c_large"
.endc
.end
