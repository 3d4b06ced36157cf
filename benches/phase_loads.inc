* phase_loads.inc -- the user's load on each of the eight phases: 50 fF (kit MIM, 5.72 um square).
xl0 ph0 0 cap_cmim w=5.72u l=5.72u
xl1 ph1 0 cap_cmim w=5.72u l=5.72u
xl2 ph2 0 cap_cmim w=5.72u l=5.72u
xl3 ph3 0 cap_cmim w=5.72u l=5.72u
xl4 ph4 0 cap_cmim w=5.72u l=5.72u
xl5 ph5 0 cap_cmim w=5.72u l=5.72u
xl6 ph6 0 cap_cmim w=5.72u l=5.72u
xl7 ph7 0 cap_cmim w=5.72u l=5.72u
