* ----------------------------------------------------------------------------
* dac6.spice: the whole block
* ----------------------------------------------------------------------------
* Rendered by woolly_cells.netlist from the design record {{ record.run }}.
* IBIAS enters at the VB_CAS node of the bias generator and every cell. The
* matrix cells are named by logical row and column, the dummies by physical
* row and column from the bottom left.
{%- set bias = {"VB_CAS": "IBIAS", "VB_SRC": "VB_SRC", "VSSA": "VSSA"} %}

.subckt dac6 B0 B1 B2 B3 B4 B5 CLK IBIAS OUTP OUTN VDDA VSSA VDDD VSSD

* decoders and clock buffer
XROW_DECODER    {{ pins.row_decoder | join(" ") }} row_decoder
XCOLUMN_DECODER {{ pins.column_decoder | join(" ") }} column_decoder

* bias generator and loads
XBIAS  {% for port in pins.bias_generator %}{{ bias[port] }} {% endfor %}bias_generator
XLOADS {{ pins.loads | join(" ") }} loads

* matrix and dummy ring
{%- for cell in cells %}
{{ "%-13s" | format(cell.name) }} {{ cell.line }} {{ cell.cell }}
{%- endfor %}
.ends dac6
