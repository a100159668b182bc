# Expected innermost ring of each flagged device of the reference. Each
# device is found by its own geometry: a pwell or tub by its tap's net, the
# pnp array and the natives by their device layer, a sink mirror by its
# gate net. The ring must be a closed loop of tap diffusion of the given
# kind and net lying within 'within' um of the device. The mirrors' rings
# stand beyond their bus channels, so their reach is wider. The kit pnps'
# own collector rings surround each device within 1 um and are part of it,
# so D1's ring is taken beyond that, around the whole array.
set substrate VSS

set rings {
    {device D1 find {layers nbase} hull 1 from 1.0 within 3.0 ring ptap net VSS}
    {device M1_M2 find {layers mvnnmos} within 8.0 ring ptap net VSS}
    {device tub_nc1 find {tub nc1} within 2.0 ring ntap net nc1}
    {device M3 find {pwell VREF} within 2.0 ring ptap net VREF}
    {device M4 find {pwell n1} within 2.0 ring ptap net n1}
    {device M5 find {pwell n2} within 2.0 ring ptap net n2}
    {device M6 find {pwell n3} within 2.0 ring ptap net n3}
    {device R3 find {pwell r3} inset 1.2 within 2.0 ring ptap net r3}
    {device R4 find {pwell r4} inset 1.2 within 2.0 ring ptap net r4}
    {device R5 find {pwell r5} inset 1.2 within 2.0 ring ptap net r5}
    {device R6 find {pwell r6} inset 1.2 within 2.0 ring ptap net r6}
    {device MS3 find {cluster r3} within 6.0 ring ptap net VSS}
    {device MS4 find {cluster r4} within 6.0 ring ptap net VSS}
    {device MS5 find {cluster r5} within 6.0 ring ptap net VSS}
    {device MS6 find {cluster r6} within 6.0 ring ptap net VSS}
}
