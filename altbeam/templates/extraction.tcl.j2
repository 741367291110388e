crashbackups stop
drc off
if {[catch {
    gds read {{ gds }}
    if {[cellname list exists {{ cell }}] eq 0} { error "{{ gds }} holds no cell {{ cell }}" }
    load {{ cell }}
    select top cell

    # capacitance
    extract do local
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o capacitance.spice
{% if resistance %}

    # resistance
    extract do resistance
    extract all
    ext2spice extresist on
    ext2spice -o resistance.spice
{% endif %}

    # nets under the spiral pins
{% for pin in pins %}
    select clear
    box values {{ pin.left }}um {{ pin.bottom }}um {{ pin.right }}um {{ pin.top }}um
    select area {{ pin.types }}
    puts "pin {{ loop.index0 }}: [getnode]"
{% endfor %}
} problem]} {
    puts "Error: $problem"
} else {
    puts "extraction finished"
}
quit -noprompt
