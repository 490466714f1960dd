v {xschem version={{ version }} file_version=1.2 * {{ header }}}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -{{ width }} -{{ height }} {{ width }} -{{ height }} {}
L 4 {{ width }} -{{ height }} {{ width }} {{ height }} {}
L 4 -{{ width }} {{ height }} {{ width }} {{ height }} {}
L 4 -{{ width }} -{{ height }} -{{ width }} {{ height }} {}
{% for pin in pins %}
L 4 {{ pin.line | join(" ") }} {}
{% endfor %}
{% for pin in pins %}
B 5 {{ pin.pin[0] - 2.5 }} {{ pin.pin[1] - 2.5 }} {{ pin.pin[0] + 2.5 }} {{ pin.pin[1] + 2.5 }} {name={{ pin.name }} dir={{ pin.direction }}}
{% endfor %}
{% for pin in pins %}
T {{ pin.name | braced }} {{ pin.text[0] }} {{ pin.text[1] }} 0 {{ pin.text[2] }} 0.2 0.2 {{ '{hcenter=true}' if pin.side in ('top', 'bottom') else '{}' }}
{% endfor %}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} {{ width + 5 }} -{{ height + 25 }} 0 0 0.2 0.2 {}
