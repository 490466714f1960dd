v {xschem version={{ version }} file_version=1.2 * {{ header }}}
G {}
K {}
V {}
S {}
E {}
{% for text in texts %}
T {{ text.body | braced }} {{ text.x }} {{ text.y }} 0 0 0.3 0.3 {}
{% endfor %}
{% for port in ports %}
C {{ port.symbol | braced }} {{ port.x }} {{ port.y }} 0 0 {name=p{{ loop.index }} lab={{ port.net }}}
{% endfor %}
{% for instance in instances %}
C {{ instance.symbol | braced }} {{ instance.x }} {{ instance.y }} 0 0 {{ instance.properties | braced }}
{% endfor %}
{% for wire in wires %}
N {{ wire.points }} {lab={{ wire.net }}}
{% endfor %}
{% for label in labels %}
C {lab_pin.sym} {{ label.x }} {{ label.y }} 0 {{ label.flip }} {name=l{{ loop.index }} lab={{ label.net }}}
{% endfor %}
