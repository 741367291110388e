* rppd value against width at one length
{% for line in models %}{{ line }}
{% endfor %}
{% for width in widths %}V{{ loop.index0 }} top_{{ loop.index0 }} 0 1.0
XR{{ loop.index0 }} top_{{ loop.index0 }} 0 0 rppd w={{ width }}u l={{ length_um }}u b=0 m=1
{% endfor %}
.control
set num_threads=1
op
{% for width in widths %}let resistance_{{ loop.index0 }} = -1.0/i(v{{ loop.index0 }})
echo "resistance_{{ loop.index0 }} = $&resistance_{{ loop.index0 }}"
{% endfor %}
.endc
.end
