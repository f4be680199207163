* ----------------------------------------------------------------------------
* loads.spice: res_high_po output loads from VDDA
* ----------------------------------------------------------------------------
* Rendered by woolly_cells.netlist from the design record {{ record.run }}.
* Each load is {{ record.load.segments }} equal segments in parallel. XDUMMY0 and XDUMMY1 are the
* dummy segments at the ends of the row, with both ends on VSSA, so they carry no current.

.subckt loads OUTP OUTN VDDA VSSA
{%- set load = record.load %}
{%- for net in ("OUTP", "OUTN") %}
{%- for index in range(load.segments) %}
X{{ net }}{{ index }} VDDA {{ net }} VSSA {{ load.model }} l={{ load.l }}
{%- endfor %}
{%- endfor %}
XDUMMY0 VSSA VSSA VSSA {{ load.model }} l={{ load.l }}
XDUMMY1 VSSA VSSA VSSA {{ load.model }} l={{ load.l }}
.ends loads
