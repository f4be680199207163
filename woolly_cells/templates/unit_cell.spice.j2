{%- set cell = cell | default("unit_cell") %}
{%- set source_gate = source_gate | default("VB_SRC") -%}
* ----------------------------------------------------------------------------
* {{ cell }}.spice: matrix switching logic, latch and current core
* ----------------------------------------------------------------------------
* Rendered by woolly_cells.netlist from the design record {{ record.run }}.
* SELB = not (ROW and (ROW_NEXT or COLUMN)). GATEP is written high through
* SELB and GATEN through SEL while CLK is low. Every nfet body is on VSSA.
{%- if source_gate == "VSSA" %}
* The source gate is on VSSA, so the cell carries no current. VB_SRC only
* passes through on its strap.
{%- endif %}

.subckt {{ cell }} ROW ROW_NEXT COLUMN CLK OUTP OUTN VB_CAS VB_SRC VDDD VSSD VSSA
{%- set c = record.control %}
{%- macro size(device) -%}
{{ device.model }} w={{ (device.w * device.fingers) | round(4) }} l={{ device.l }} nf={{ device.fingers }}
{%- endmacro %}

* matrix switching logic
XROW_PFET       SELB       ROW      VDDD       VDDD {{ size(c.logic_pfet) }}
XNEXT_PFET      LOGIC_UP   ROW_NEXT VDDD       VDDD {{ size(c.logic_pfet) }}
XCOLUMN_PFET    SELB       COLUMN   LOGIC_UP   VDDD {{ size(c.logic_pfet) }}
XROW_NFET       SELB       ROW      LOGIC_DOWN VSSA {{ size(c.logic_nfet) }}
XNEXT_NFET      LOGIC_DOWN ROW_NEXT VSSD       VSSA {{ size(c.logic_nfet) }}
XCOLUMN_NFET    LOGIC_DOWN COLUMN   VSSD       VSSA {{ size(c.logic_nfet) }}
XINVERTER_PFET  SEL        SELB     VDDD       VDDD {{ size(c.inverter_pfet) }}
XINVERTER_NFET  SEL        SELB     VSSD       VSSA {{ size(c.inverter_nfet) }}

* latch: write stacks with the clock device next to the output
XDATA_P         WRITE_P    SELB     VDDD       VDDD {{ size(c.write) }}
XCLOCK_P        GATEP      CLK      WRITE_P    VDDD {{ size(c.write) }}
XDATA_N         WRITE_N    SEL      VDDD       VDDD {{ size(c.write) }}
XCLOCK_N        GATEN      CLK      WRITE_N    VDDD {{ size(c.write) }}
XUP_P           GATEP      GATEN    VDDD       VDDD {{ size(c.hold_up) }}
XUP_N           GATEN      GATEP    VDDD       VDDD {{ size(c.hold_up) }}
XDOWN_P         GATEP      GATEN    VSSD       VSSA {{ size(c.hold_down) }}
XDOWN_N         GATEN      GATEP    VSSD       VSSA {{ size(c.hold_down) }}

* current core
XCORE OUTP OUTN GATEP GATEN VB_CAS {{ source_gate }} VSSA current_core
.ends {{ cell }}
