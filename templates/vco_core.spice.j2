* vco_core: complementary cross-coupled VCO core and its leaves vco_gm, vco_bank and vco_varactor
* Rendered by fouvo netlists from templates/vco_core.spice.j2 and {{ source }}; do not edit.
* vco_gm lists the dummy finger that the layout draws at each end of every MOS
* row, because LVS drops only devices whose drain, gate and source share one net.
* Bit k of the bank repeats one unit capacitor 2^k times on each side, so the
* binary ratio holds exactly, and its switch is 2^k unit switches wide.

.subckt vco_gm VDD VSS LA LB EN IREF
* cross-coupled pairs
XN1   LA    LB    TAIL  VSS  sg13_lv_nmos  w={{ pair_n.w }} l={{ pair_n.l }} ng={{ pair_n.ng }}
XN2   LB    LA    TAIL  VSS  sg13_lv_nmos  w={{ pair_n.w }} l={{ pair_n.l }} ng={{ pair_n.ng }}
XP1   LA    LB    VDD   VDD  sg13_lv_pmos  w={{ pair_p.w }} l={{ pair_p.l }} ng={{ pair_p.ng }}
XP2   LB    LA    VDD   VDD  sg13_lv_pmos  w={{ pair_p.w }} l={{ pair_p.l }} ng={{ pair_p.ng }}

* tail, {{ ratio }} times the reference
XT    TAIL  REF   VSS   VSS  sg13_lv_nmos  w={{ tail.w }} l={{ tail.l }} ng={{ tail.ng }}
XR    REF   REF   VSS   VSS  sg13_lv_nmos  w={{ reference.w }} l={{ reference.l }} ng={{ reference.ng }}

* enable
XE    IREF  EN    REF   VSS  sg13_lv_nmos  w={{ enable.w }} l={{ enable.l }} ng={{ enable.ng }}
XD    REF   ENB   VSS   VSS  sg13_lv_nmos  w={{ enable_pulldown.w }} l={{ enable_pulldown.l }} ng={{ enable_pulldown.ng }}
XIP   ENB   EN    VDD   VDD  sg13_lv_pmos  w={{ inverter_p.w }} l={{ inverter_p.l }} ng={{ inverter_p.ng }}
XIN   ENB   EN    VSS   VSS  sg13_lv_nmos  w={{ inverter_n.w }} l={{ inverter_n.l }} ng={{ inverter_n.ng }}

* dummy fingers at the row ends
{%- for dummy in dummies %}
{{ "%-5s %-5s %-5s %-5s %-4s"|format(dummy.name, dummy.drain, dummy.gate, dummy.source, dummy.bulk) }} {{ dummy.model }}  w={{ dummy.w }} l={{ dummy.l }} ng=1
{%- endfor %}
.ends vco_gm

.subckt vco_bank LA LB B3 B2 B1 B0 VDD VSS
{%- for bit in bits %}

* bit {{ bit.k }}
{%- for side, node in (("A", "LA"), ("B", "LB")) %}
{%- for unit in range(1, bit.units + 1) %}
XC{{ bit.k }}{{ side }}{{ unit }}  {{ node }}  N{{ bit.k }}{{ side }}  cap_cmim  w={{ bank.unit.w }} l={{ bank.unit.l }}
{%- endfor %}
XS{{ bit.k }}{{ side }}  N{{ bit.k }}{{ side }}  B{{ bit.k }}  VSS  VSS  sg13_lv_nmos  w={{ bit.switch.w }} l={{ bit.switch.l }} ng={{ bit.switch.ng }}
XU{{ bit.k }}{{ side }}  N{{ bit.k }}{{ side }}  B{{ bit.k }}  VDD  VDD  sg13_lv_pmos  w={{ bank.pullup.w }} l={{ bank.pullup.l }} ng={{ bank.pullup.ng }}
{%- endfor %}
{%- endfor %}
{%- if bank.fixed.count %}

* fixed capacitance across the tank
{%- endif %}
{%- for unit in range(1, bank.fixed.count + 1) %}
XF{{ unit }}  LA  LB  cap_cmim  w={{ bank.fixed.w }} l={{ bank.fixed.l }}
{%- endfor %}
.ends vco_bank

.subckt vco_varactor LA LB VTUNE VDD VSS
{%- for side, node in (("A", "LA"), ("B", "LB")) %}
XCC{{ side }}  {{ node }}  G{{ side }}  cap_cmim  w={{ varactor.coupling.w }} l={{ varactor.coupling.l }}
XV{{ side }}   VTUNE  G{{ side }}  VTUNE  VDD  sg13_lv_pmos  w={{ varactor.device.w }} l={{ varactor.device.l }} ng={{ varactor.device.ng }}
XRB{{ side }}  G{{ side }}  {{ varactor.held }}  VSS  rppd  w={{ varactor.bias.w }} l={{ varactor.bias.l }} b={{ varactor.bias.b }}
{%- endfor %}
{%- if varactor.divider %}

* gate bias, {{ varactor.divider.lower }} of {{ varactor.divider.nodes | length - 1 }} rppd units from VSS
{%- for k in range(varactor.divider.nodes | length - 1) %}
XRD{{ k }}  {{ varactor.divider.nodes[k] }}  {{ varactor.divider.nodes[k + 1] }}  VSS  rppd  w={{ varactor.divider.w }} l={{ varactor.divider.l }} b={{ varactor.divider.b }}
{%- endfor %}
{%- for k in range(varactor.decoupling.count) %}
XCB{{ k }}  VB  VSS  cap_cmim  w={{ varactor.decoupling.w }} l={{ varactor.decoupling.l }}
{%- endfor %}
{%- endif %}
.ends vco_varactor

.subckt vco_core VDD VSS LA LB VTUNE B3 B2 B1 B0 EN IREF
XGM   VDD VSS LA LB EN IREF          vco_gm
XBANK LA LB B3 B2 B1 B0 VDD VSS      vco_bank
XVAR  LA LB VTUNE VDD VSS            vco_varactor
.ends vco_core
