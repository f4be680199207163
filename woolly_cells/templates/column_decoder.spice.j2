* ----------------------------------------------------------------------------
* column_decoder.spice: column thermometer decoder, line drivers, clock buffer
* ----------------------------------------------------------------------------
* Rendered by woolly_cells.netlist from the design record {{ record.run }}.
* Each B input passes its hold delay buffer first, and CLK_LATCH is CLK
* through an even chain of inverters. Every nfet body is on VSSA, every pfet
* body on VDDD, and the logic sources are on VSSD and VDDD.
{% set strip = record.decoders.column %}
{%- include "decoder_strip.spice.j2" %}
