# ============================================================================
# kit.py: xschem instance text of the kit's MOS devices
# ============================================================================
# Junction areas and perimeters are the kit symbol's own expressions, so
# every generated device carries ad, as, pd and ps.

MOS = """C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}
L={L}
W={W}
nf={nf}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X
}}"""
