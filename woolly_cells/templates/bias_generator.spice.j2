* ----------------------------------------------------------------------------
* bias_generator.spice: cascode bias reference, RB and decoupling
* ----------------------------------------------------------------------------
* Rendered by woolly_cells.netlist from the design record {{ record.run }}.
* w is the total over nf fingers, as Magic extracts it; the record holds one finger.
* IBIAS enters at VB_CAS. XREFCAS and XREFSRC are the core's XCAS and XSRC.

.subckt bias_generator VB_CAS VB_SRC VSSA
{%- set s = record.devices %}
{%- set r = record.bias %}
{%- set c = record.decoupling %}
XREFCAS VB_SRC VB_CAS MIDDLE VSSA {{ s.cascode.model }} w={{ (s.cascode.w * s.cascode.fingers) | round(4) }} l={{ s.cascode.l }} nf={{ s.cascode.fingers }}
XREFSRC MIDDLE VB_SRC VSSA   VSSA {{ s.source.model }}  w={{ (s.source.w * s.source.fingers) | round(4) }} l={{ s.source.l }} nf={{ s.source.fingers }}
XRB     VB_CAS VB_SRC VSSA        {{ r.model }} w={{ r.w }} l={{ r.l }}
XCAPSRC VSSA   VB_SRC VSSA   VSSA {{ c.VB_SRC.model }} w={{ (c.VB_SRC.w * c.VB_SRC.fingers) | round(4) }} l={{ c.VB_SRC.l }} nf={{ c.VB_SRC.fingers }}
XCAPCAS VSSA   VB_CAS VSSA   VSSA {{ c.VB_CAS.model }} w={{ (c.VB_CAS.w * c.VB_CAS.fingers) | round(4) }} l={{ c.VB_CAS.l }} nf={{ c.VB_CAS.fingers }}
.ends bias_generator
