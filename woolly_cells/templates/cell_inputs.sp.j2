* ----------------------------------------------------------------------------
* cell_inputs.sp: charge that each input of the unit cell draws
* ----------------------------------------------------------------------------
{{ header }}
.include {{ netlist }}

* supplies and bias at the record's operating point
vddd    vddd    0 {{ vdd }}
vssd    vssd    0 0
vssa    vssa    0 0
voutp   outp    0 {{ vdd }}
voutn   outn    0 {{ vdd }}
vb_src  vb_src  0 {{ point.vb_src }}
vb_cas  vb_cas  0 {{ point.vb_cas }}

* inputs
{%- for name, wave in inputs.items() %}
v{{ name }} {{ name }} 0 pwl({{ wave }})
{%- endfor %}

xdut row row_next column clk outp outn vb_cas vb_src vddd vssd vssa unit_cell

.control
tran {{ "%.3e" % step }} {{ "%.3e" % stop }}
{%- for edge in edges %}
meas tran {{ edge.name }} integ i(v{{ edge.input }}) from={{ "%.4e" % edge.start }} to={{ "%.4e" % edge.stop }}
{%- endfor %}
print {{ edges | map(attribute="name") | join(" ") }}
.endc
.end
