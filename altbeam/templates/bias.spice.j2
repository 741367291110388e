{%- set core = reference.core %}
{%- set pmos = reference.pmos %}
{%- set nmos = reference.nmos %}
{%- set tail = reference.tail %}
{%- set resistors = reference.resistors %}
{%- macro resistor(name, top, bottom, key) -%}
{{ name }} {{ top }} {{ bottom }} vss rppd w={{ resistors[key].width_um | um }} l={{ resistors[key].length_um | um }} b=0 m=1
{%- endmacro -%}
.subckt bias vcc vss core i_tail1 i_tail2 i_tail3 q_tail1 q_tail2 q_tail3 combiner_tail combiner_cascode combiner_base unit_base
XMP1 core pgate vcc vcc sg13_hv_pmos w={{ pmos.width_um | um }} l={{ pmos.length_um | um }} ng=1 m=1
XMN1 core core left vss sg13_hv_nmos w={{ nmos.width_um | um }} l={{ nmos.length_um | um }} ng=1 m=1
XQ1 left left vss vss npn13G2 Nx=1
XMP2 pgate pgate vcc vcc sg13_hv_pmos w={{ pmos.width_um | um }} l={{ pmos.length_um | um }} ng=1 m=1
XMN2 pgate core right vss sg13_hv_nmos w={{ nmos.width_um | um }} l={{ nmos.length_um | um }} ng=1 m=1
XQ2 right right emitter vss npn13G2 Nx={{ core.emitter_ratio }}
{%- for index in range(1, core.resistors + 1) %}
XR{{ index }} {{ 'emitter' if loop.first else 'ptat_%d' % (index - 1) }} {{ 'vss' if loop.last else 'ptat_%d' % index }} vss rppd w={{ core.resistor.width_um | um }} l={{ core.resistor.length_um | um }} b=0 m=1
{%- endfor %}
XMstart pgate kick sense vss sg13_hv_nmos w={{ reference.start.width_um | um }} l={{ reference.start.length_um | um }} ng=1 m=1
XMpull kick vss vcc vcc sg13_hv_pmos w={{ reference.pull.width_um | um }} l={{ reference.pull.length_um | um }} ng=1 m=1
XMsense kick core sense vss sg13_hv_nmos w={{ nmos.width_um | um }} l={{ nmos.length_um | um }} ng=1 m=1
XQ8 sense sense vss vss npn13G2 Nx=1
{%- for side in ("i", "q", "combiner") %}
{%- set leg = reference.legs[side] %}
XMP_{{ side }} {{ side }}_gate pgate vcc vcc sg13_hv_pmos w={{ pmos.width_um | um }} l={{ pmos.length_um | um }} ng=1 m={{ leg.multiplier }}
{{ resistor("XR_" ~ side ~ "_drop", side ~ "_gate", side ~ "_drain", "drop") }}
XM_{{ side }} {{ side }}_drain {{ side }}_gate vss vss sg13_lv_nmos w={{ leg.width_um | um }} l={{ tail.length_um | um }} ng=1 m=1
{%- endfor %}
{%- for output in ("i_tail1", "i_tail2", "i_tail3", "q_tail1", "q_tail2", "q_tail3") %}
{{ resistor("XR_" ~ output, output[0] ~ "_gate", output, "feed") }}
{%- endfor %}
{{ resistor("XR_combiner_tail", "combiner_gate", "combiner_tail", "feed") }}
XMP_string combiner_string pgate vcc vcc sg13_hv_pmos w={{ pmos.width_um | um }} l={{ pmos.length_um | um }} ng=1 m={{ reference.legs.string.multiplier }}
{{ resistor("XR_combiner_step", "combiner_string", "unit_string", "combiner_step") }}
XQ3 unit_string unit_string string_upper vss npn13G2 Nx=1
XQ4 string_upper string_upper string_middle vss npn13G2 Nx=1
{{ resistor("XR_unit_step", "string_middle", "base_drain", "unit_step") }}
XMP_base base_gate pgate vcc vcc sg13_hv_pmos w={{ pmos.width_um | um }} l={{ pmos.length_um | um }} ng=1 m={{ reference.legs.base.multiplier }}
{{ resistor("XR_base_drop", "base_gate", "base_drain", "base_drop") }}
XM_base base_drain base_gate vss vss sg13_lv_nmos w={{ reference.legs.base.width_um | um }} l={{ tail.length_um | um }} ng=1 m=1
XQ5 vcc vcc follower_supply vss npn13G2 Nx=1
XQ6 follower_supply unit_string unit_base vss npn13G2 Nx=1
{{ resistor("XR_unit_load", "unit_base", "vss", "unit_load") }}
XQ7 follower_supply combiner_string combiner_base vss npn13G2 Nx=1
{{ resistor("XR_combiner_load", "combiner_base", "vss", "combiner_load") }}
{{ resistor("XR_cascode_top", "vcc", "combiner_cascode", "cascode_top") }}
{{ resistor("XR_cascode_bottom", "combiner_cascode", "vss", "cascode_bottom") }}
.ends bias
