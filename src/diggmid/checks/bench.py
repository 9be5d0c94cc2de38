"""The amplifier's test circuit for the project's own ngspice runs: models, the sized schematic and its sources."""

CIRCUIT = """\
* {title} at {corner} ({process}, {temp:g} C), I_ABC = {iabc:g} A
.lib {lib} {process}
.temp {temp:g}
{subckt}
xdut vdd 0 inp inn out iabc ota
vdd vdd 0 dc {vdd:g}
iabc vdd iabc dc {iabc:g}
vcm cm 0 dc {vcm:g}
vinp inp cm dc 0 ac 1
vinn inn cm dc 0
vout out 0 dc {vout:g}
hsense sense 0 vout 1

.control
{control}
.endc
.end
"""


def deck(title, subckt, corner, lib_file, iabc, conditions, control):
    return CIRCUIT.format(title=title, corner=corner.name, process=corner.process, temp=corner.temp, lib=lib_file,
                          subckt=subckt, vdd=conditions.vdd, iabc=iabc, vcm=conditions.vcm, vout=conditions.vout,
                          control=control.strip("\n"))
