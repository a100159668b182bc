# Ring table of the ring check's test layout
set substrate VSS

set rings {
    {device A find {cluster A} within 3.0 ring ptap net VSS}
    {device B find {cluster B} within 3.0 ring ptap net VSS}
}
