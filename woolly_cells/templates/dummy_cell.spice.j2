* ----------------------------------------------------------------------------
* dummy_cell.spice: shorted current core with the column straps
* ----------------------------------------------------------------------------
* Rendered by woolly_cells.netlist from the design record {{ record.run }}.
* w is the total over nf fingers, as Magic extracts it; the record holds one finger.

.subckt dummy_cell OUTP OUTN COLUMN VB_CAS VB_SRC VSSA
{%- set s = record.devices %}
XSWP VSSA VSSA VSSA VSSA {{ s.switch.model }}  w={{ (s.switch.w * s.switch.fingers) | round(4) }} l={{ s.switch.l }} nf={{ s.switch.fingers }}
XSWN VSSA VSSA VSSA VSSA {{ s.switch.model }}  w={{ (s.switch.w * s.switch.fingers) | round(4) }} l={{ s.switch.l }} nf={{ s.switch.fingers }}
XCAS VSSA VSSA VSSA VSSA {{ s.cascode.model }} w={{ (s.cascode.w * s.cascode.fingers) | round(4) }} l={{ s.cascode.l }} nf={{ s.cascode.fingers }}
XSRC VSSA VSSA VSSA VSSA {{ s.source.model }}  w={{ (s.source.w * s.source.fingers) | round(4) }} l={{ s.source.l }} nf={{ s.source.fingers }}
.ends dummy_cell
