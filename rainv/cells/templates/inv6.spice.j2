* {{ name }}: inverter-only fully differential OTA, {{ inverters|length }} identical inverters
* (Barthelemy et al. 2008, Fig. 5). Written by rainv; sizes in um (the kit sets scale=1u).
.subckt {{ name }} {{ ports|join(' ') }}
{%- for inv in inverters %}
* I{{ inv.index }}: {{ inv.inp }} -> {{ inv.out }}
{{ device_name('n', inv.index) }} {{ inv.out }} {{ inv.inp }} vss vss {{ nfet }} L={{ n.l }} W={{ n.w }} nf=1 ad={{ n.ad }} as={{ n.as }} pd={{ n.pd }} ps={{ n.ps }} m=1
{{ device_name('p', inv.index) }} {{ inv.out }} {{ inv.inp }} vdd vdd {{ pfet }} L={{ p.l }} W={{ p.w }} nf=1 ad={{ p.ad }} as={{ p.as }} pd={{ p.pd }} ps={{ p.ps }} m=1
{%- endfor %}
.ends {{ name }}
