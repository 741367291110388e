.subckt select_bank
+ {{ select.lines | join(' ') }}
+ {% for line in select.lines %}{{ line }}_rail{{ ' ' if not loop.last }}{% endfor %}
+ vcc vdd vss
Xrails vcc vdd vss on off select_rails
{%- for line in select.lines %}
X{{ line }} {{ line }} {{ line }}_rail on off vcc vdd vss select_driver
{%- endfor %}
.ends select_bank
