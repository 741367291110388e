* rppd sheet resistance at three corners for the PTAT scaling
{% for line in models %}{{ line }}
{% endfor %}
V1 top 0 1.0
XR1 top 0 0 rppd w=1u l=10u m=1 b=0
.control
set num_threads=1
op
let r = -1.0/i(v1)
echo "resistance = $&r"
.endc
.end
