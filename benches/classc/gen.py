# ----------------------------------------------------------------------------
# gen.py  writes benches/classc.sp and benches/classc_start.sp (design-time)
# ----------------------------------------------------------------------------
# The two decks are generated: their templates (classc.tmpl, start.tmpl, in
# this folder) with @STRESS@ replaced by one ngspice check a terminal pair of
# every device of vcotx (benches/classc_vco.spice) and @SAVE@ by the nets
# those checks read. Run it again whenever classc_vco.spice changes:
#   python3 benches/classc/gen.py
import re, sys
from pathlib import Path
ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
s = (ROOT/'benches/classc_vco.spice').read_text()
body = s[s.index('.subckt vcotx'):s.index('.ends vcotx')]
ports = [x for x in body.split('\n')[0].split()[2:] + body.split('\n')[1].split()[1:] if '=' not in x]
top = dict(zip(ports, "outp outn gp gn gc vctrl b0 b1 b2 b3 b4 b5 t0 t1 t2 t3 t4 en ib 1vdd 0".split()))
top['vdd'] = 'vdd'
def net(n):
    n = n.lower()
    return top.get(n, f"xo.{n}")
CORE = {'xm1','xm2','xmrv','xmgn','xmgd','xmgt','xmga','xmgb','xmla','xmlb','xmgo','xmgf'}
pairs = {}
for line in body.splitlines():
    f = line.split()
    if len(f) > 5 and f[0].upper().startswith('XM') and f[5].startswith('sg13_lv_'):
        nets = [net(x) for x in f[1:5]]
        for i in range(4):
            for j in range(i+1, 4):
                a, b = sorted((nets[i], nets[j]))
                if a != b and not (a in ('0','vdd') and b in ('0','vdd')):
                    pairs[(a, b)] = pairs.get((a, b), False) or f[0].lower() in CORE
def v(n): return "0" if n == '0' else f"v({n})"
lines = ["let smax = 0", "let score = 0"]
for (a, b), core in sorted(pairs.items()):
    if a == '0': e = f"vecmax(w*abs({v(b)}))"
    elif b == '0': e = f"vecmax(w*abs({v(a)}))"
    else: e = f"vecmax(w*abs({v(a)}-{v(b)}))"
    lines.append(f"let s = {e}\nif s > smax\n  let smax = s\n  echo worst {a} {b}\nend")
    if core:
        lines.append(f"if s > score\n  let score = s\n  echo worstcore {a} {b}\nend")
stress = "\n".join(lines)
nets = sorted({n for p in pairs for n in p} - {'0', 'vdd'})
save = " ".join(f"v({n})" for n in nets)
tmpl = (HERE/'classc.tmpl').read_text()
out = tmpl.replace('@STRESS@', stress).replace('@SAVE@', save)
(ROOT/'benches/classc.sp').write_text(out)
st=(HERE/'start.tmpl').read_text().replace('@STRESS@', stress).replace('@SAVE@', save)
(ROOT/'benches/classc_start.sp').write_text(st)
print(len(pairs), 'pairs', len(nets), 'nets')
