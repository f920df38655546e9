v {* << header >>
xschem version=<< xschem_version >> file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
P 4 5 << box.left >> << box.top >> << box.right >> << box.top >> << box.right >> << box.bottom >> << box.left >> << box.bottom >> << box.left >> << box.top >> {}
<% for pin in pins -%>
L 4 << pin.x >> << pin.y >> << pin.inner >> << pin.y >> {}
<% endfor -%>
<% for pin in pins -%>
B 5 << (pin.x - 2.5) | coordinate >> << (pin.y - 2.5) | coordinate >> << (pin.x + 2.5) | coordinate >> << (pin.y + 2.5) | coordinate >> {name=<< pin.name >> dir=<< pin.direction >>}
<% endfor -%>
<% for pin in pins -%>
T {<< pin.name >>} << pin.text_x >> << pin.y - 5 >> 0 << pin.text_flip >> 0.2 0.2 {}
<% endfor -%>
T {@symname} << box.left >> << box.top - 30 >> 0 0 0.3 0.3 {}
T {@name} << box.left >> << box.bottom + 5 >> 0 0 0.2 0.2 {}
