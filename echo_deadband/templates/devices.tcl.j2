# Device cells for the layout, each drawn by the PDK's own generator and written to its own GDS
drc off

proc draw {name generator overrides path} {
    load $name -silent
    box values 0 0 0 0
    set parameters [dict merge [sky130::${generator}_defaults] $overrides]
    sky130::${generator}_draw $parameters
    select top cell
    gds write $path
}

set failed 0
{% for device in devices %}
if {[catch {draw {{ device.name }} {{ device.generator }} { {{ device.parameters }} } {{ device.path }}} message]} {
    puts stderr "draw {{ device.name }}: $message"
    set failed 1
}
{% endfor %}

if {$failed} { puts stderr "DEVICES FAILED" } else { puts "DEVICES DONE" }
quit -noprompt
