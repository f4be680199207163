* ----------------------------------------------------------------------------
* current_core.spice: unit source, cascode and switch pair
* ----------------------------------------------------------------------------
* Rendered by woolly_cells.netlist from the design record {{ record.run }}.
* w is the total over nf fingers, as Magic extracts it; the record holds one finger.

.subckt current_core OUTP OUTN GATEP GATEN VB_CAS VB_SRC VSSA
{%- set s = record.devices %}
XSWP OUTP   GATEP  COMMON VSSA {{ s.switch.model }}  w={{ (s.switch.w * s.switch.fingers) | round(4) }} l={{ s.switch.l }} nf={{ s.switch.fingers }}
XSWN OUTN   GATEN  COMMON VSSA {{ s.switch.model }}  w={{ (s.switch.w * s.switch.fingers) | round(4) }} l={{ s.switch.l }} nf={{ s.switch.fingers }}
XCAS COMMON VB_CAS MIDDLE VSSA {{ s.cascode.model }} w={{ (s.cascode.w * s.cascode.fingers) | round(4) }} l={{ s.cascode.l }} nf={{ s.cascode.fingers }}
XSRC MIDDLE VB_SRC VSSA   VSSA {{ s.source.model }}  w={{ (s.source.w * s.source.fingers) | round(4) }} l={{ s.source.l }} nf={{ s.source.fingers }}
.ends current_core
