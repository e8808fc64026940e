v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -{{ half_width }} -{{ half_height }} {{ half_width }} -{{ half_height }} {}
L 4 {{ half_width }} -{{ half_height }} {{ half_width }} {{ half_height }} {}
L 4 {{ half_width }} {{ half_height }} -{{ half_width }} {{ half_height }} {}
L 4 -{{ half_width }} {{ half_height }} -{{ half_width }} -{{ half_height }} {}
{% for pin in pins %}
L 4 {{ pin.x }} {{ pin.y }} {{ pin.inner }} {{ pin.y }} {}
{% endfor %}
{% for pin in pins %}
B 5 {{ (pin.x - 2.5) | number }} {{ (pin.y - 2.5) | number }} {{ (pin.x + 2.5) | number }} {{ (pin.y + 2.5) | number }} {name={{ pin.name }} dir={{ pin.direction }} sim_pinnumber={{ loop.index }}}
{% endfor %}
{% for pin in pins %}
T {{ pin.name | braced }} {{ pin.text_x }} {{ pin.y - 6 }} 0 {{ pin.flip }} 0.2 0.2 {}
{% endfor %}
T {@symname} -{{ half_width - 5 }} -{{ half_height + 20 }} 0 0 0.2 0.2 {}
T {@name} -{{ half_width - 5 }} -{{ half_height + 35 }} 0 0 0.2 0.2 {}
