* ----------------------------------------------------------------------------
* unit_cell_sources.sp: the unit cell with its supplies and input sources
* ----------------------------------------------------------------------------
{%- for path in netlists %}
.include {{ path }}
{%- endfor %}

vddd    vddd     0 dc {vdd}
voutp   outp     0 dc {{ "%.6f" % point.lowest }}
voutn   outn     0 dc {{ "%.6f" % point.lowest }}
vcas    vb_cas   0 dc {{ "%.6f" % point.vb_cas }}
vsrc    vb_src   0 dc {{ "%.6f" % point.vb_src }}
vrow    row      0 {{ inputs.row }}
vnext   row_next 0 {{ inputs.row_next }}
vcolumn column   0 {{ inputs.column }}
vclk    clk      0 {{ inputs.clk }}
xdut row row_next column clk outp outn vb_cas vb_src vddd 0 0 unit_cell
{%- if added > 0 %}

* wiring estimate of the latch outputs
cgatep  {{ probes.gatep }} 0 {{ "%.6e" % added }}
cgaten  {{ probes.gaten }} 0 {{ "%.6e" % added }}
{%- endif %}
