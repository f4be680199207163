* ----------------------------------------------------------------------------
* row_decoder.spice: row thermometer decoder with its line drivers
* ----------------------------------------------------------------------------
* Rendered by woolly_cells.netlist from the design record {{ record.run }}.
* Each B input passes its hold delay buffer first. Every nfet body is on VSSA,
* every pfet body on VDDD, and the logic sources are on VSSD and VDDD.
{% set strip = record.decoders.row %}
{%- include "decoder_strip.spice.j2" %}
