v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
{% for text in texts %}
T {{ text.text | braced }} {{ text.x }} {{ text.y }} 0 0 0.4 0.4 {}
{% endfor %}
{% for pin in pins %}
C {{ pin.symbol | braced }} {{ pin.x }} {{ pin.y }} 0 {{ pin.flip }} {name={{ pin.name }} lab={{ pin.net }}}
{% endfor %}
{% for instance in instances %}
C {{ instance.symbol | braced }} {{ instance.x }} {{ instance.y }} 0 0 {name={{ instance.name }}
{% for key, value in instance.params %}
{{ key }}={{ value }}
{% endfor %}
}
{% endfor %}
{% for label in labels %}
C {lab_pin.sym} {{ label.x | number }} {{ label.y | number }} 0 {{ label.flip }} {name={{ label.name }} sig_type=std_logic lab={{ label.net }}}
{% endfor %}
