"""Writes the xschem schematic of the sense amplifier, honbit_sa, to standard output."""
import sys
P = {}  # sizes, override from argv key=val
P.update(win='2u', lin='0.4u', wsel='6u', wsae='4u', wxn='2u', lxn='0.4u', wxp='1u', lxp='0.13u', wrst='0.5u', wirst='1u', wsae2='8u', wkick='1.33u',
         llog='0.13u', lidle='0.25u', wb1p='0.8u', wb1n='0.4u', wb2p='1u', wb2n='0.4u', wb3p='0.4u', wb3n='0.2u', wup='1.8u', lup='0.25u', wdn='0.8u',
         whp='0.4u', whn='0.4u', wkp='0.3u', wkn='0.3u', wop='0.8u', ldone1='0.25u', ldone='0.4u', won='0.4u')
for a in sys.argv[1:]:
    k, v = a.split('='); P[k] = v

out = []
out.append('v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}')
ports = [('ipin', n) for n in 'bl0 bl1 bl2 bl3 vref sel0 sel1 sel2 sel3 sae'.split()] + \
        [('opin', 'dout'), ('opin', 'done'), ('iopin', 'VDD'), ('iopin', 'VSS')]
lab = [0]
def label(x, y, net, flip):
    lab[0] += 1
    out.append(f'C {{lab_pin.sym}} {x} {y} 0 {1 if flip else 0} {{name=l{lab[0]} lab={net}}}')

texts = []
def group(title, x, y):
    texts.append(f'T {{{title}}} {x} {y} 0 0 0.3 0.3 {{}}')

def mos(kind, name, x, y, w, l, d, g, s, why):
    sym = 'sg13_lv_nmos' if kind == 'n' else 'sg13_lv_pmos'
    out.append(f'C {{sg13g2_pr/{sym}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng=1 m=1 model={sym} spiceprefix=X}}')
    if kind == 'n':
        label(x + 20, y - 30, d, 1); label(x - 20, y, g, 0); label(x + 20, y + 30, s, 1); label(x + 20, y, 'VSS', 1)
    else:
        label(x + 20, y - 30, s, 1); label(x - 20, y, g, 0); label(x + 20, y + 30, d, 1); label(x + 20, y, 'VDD', 1)
    texts.append(f'T {{{why}}} {x + 60} {y - 20} 0 0 0.2 0.2 {{}}')

ncap = [0]
def cap(x, y, net, c, why=None):
    ncap[0] += 1
    out.append(f'C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name=C{ncap[0]} model=cparasitic C={c} spiceprefix=X}}')
    label(x, y - 30, net, 0); label(x, y + 30, 'VSS', 0)

n = [0]
def M():
    n[0] += 1
    return f'M{n[0]}'

# input pairs, one per word, select devices between each pair and the latch
group('input pairs, one per word, selected at the drains', 0, -1520)
for w in range(4):
    x = w * 700
    first = w == 0
    mos('n', M(), x, -1400, P['wsel'], '0.13u', 'int_bl', f'sel{w}', f'bl_mux{w}', 'wide: a switch, not a\ncascode, so its mismatch\nstays out of the offset' if first else 'word select')
    mos('n', M(), x + 300, -1400, P['wsel'], '0.13u', 'int_ref', f'sel{w}', f'ref_mux{w}', 'matched to bl side')
    mos('n', M(), x, -1150, P['win'], P['lin'], f'bl_mux{w}', f'bl{w}', 'foot', 'long and wide: 3 sigma\noffset well under 50 mV' if first else 'same as bl0 pair')
    mos('n', M(), x + 300, -1150, P['win'], P['lin'], f'ref_mux{w}', 'vref', 'foot', 'matched to bl side')
mos('n', M(), 1200, -900, P['wsae'], '0.13u', 'foot', 'sae', 'tail', 'clocked tail shared by\nthe four pairs, wide for speed')
mos('n', M(), 1600, -900, P['wsae2'], '0.13u', 'tail', 'sae', 'VSS', 'stacked for leakage, wide\nso the stack costs little speed')

# kickback cancellation
group('kickback cancellation', 0, -720)
for w in range(4):
    mos('n', M(), w * 700, -600, P['wkick'], P['lin'], 'sae', f'bl{w}', 'sae', 'releases the channel charge\nthat the input device takes\nwhen sae rises' if w == 0 else 'same as bl0')
    mos('n', M(), w * 700 + 300, -600, P['wkick'], P['lin'], 'sae', 'vref', 'sae', 'same as bl0')

# regenerative latch and reset
group('cross-coupled latch and reset', 0, -2120)
mos('n', M(), 0, -1700, P['wxn'], P['lxn'], 'latch_set_n', 'latch_reset_n', 'int_bl', 'latch n, long l: its offset\nis barely divided down\nat 0.75 v')
mos('n', M(), 300, -1700, P['wxn'], P['lxn'], 'latch_reset_n', 'latch_set_n', 'int_ref', 'latch n, matched')
mos('p', M(), 0, -1950, P['wxp'], P['lxp'], 'latch_set_n', 'latch_reset_n', 'VDD', 'latch p, restores the\nlosing output to vdd')
mos('p', M(), 300, -1950, P['wxp'], P['lxp'], 'latch_reset_n', 'latch_set_n', 'VDD', 'latch p, matched')
mos('p', M(), 700, -1950, P['wrst'], '0.13u', 'latch_set_n', 'sae', 'VDD', 'output reset')
mos('p', M(), 1000, -1950, P['wrst'], '0.13u', 'latch_reset_n', 'sae', 'VDD', 'output reset')
mos('p', M(), 700, -1700, P['wirst'], '0.13u', 'int_bl', 'sae', 'VDD', 'internal reset, wide: it also\nrecharges the selected pair\nthrough sel before sae')
mos('p', M(), 1000, -1700, P['wirst'], '0.13u', 'int_ref', 'sae', 'VDD', 'internal reset, matched')

# buffers, so that the latch sees the same load whatever dout holds
group('output buffers of the latch', 0, -2520)
for i, (src, mid, dst) in enumerate((('latch_set_n', 'set', 'set_n'), ('latch_reset_n', 'reset', 'reset_n'))):
    x = 300 * i * 2
    mos('p', M(), x, -2400, P['wb1p'], P['lidle'], mid, src, 'VDD', 'off when idle, long l\nfor leakage' if i == 0 else 'matched')
    mos('n', M(), x, -2250, P['wb1n'], P['llog'], mid, src, 'VSS', 'small: light load on the latch' if i == 0 else 'matched')
    mos('p', M(), x + 300, -2400, P['wb2p' if i == 0 else 'wb3p'], P['llog'], dst, mid, 'VDD', 'drives the dout pull-up' if i == 0 else 'small: drives completion only')
    mos('n', M(), x + 300, -2250, P['wb2n' if i == 0 else 'wb3n'], P['llog'], dst, mid, 'VSS', 'off when idle' if i == 0 else 'off when idle, small')

# dout driver with a keeper that each input disables
group('dout driver and keeper', 1500, -2120)
mos('p', M(), 1500, -1950, P['wup'], P['lup'], 'dout', 'set_n', 'VDD', 'raises the 10 fF load,\nl above minimum for leakage')
mos('n', M(), 1500, -1700, P['wdn'], P['llog'], 'dout', 'reset', 'VSS', 'lowers the 10 fF load\none gate after the latch')
mos('p', M(), 1800, -1950, P['wkp'], P['lidle'], 'keep_up', 'hold_n', 'VDD', 'keeper')
mos('p', M(), 1800, -1800, P['wkp'], P['lidle'], 'dout', 'reset', 'keep_up', 'off while reset is high')
mos('n', M(), 1800, -1600, P['wkn'], P['llog'], 'dout', 'hold_n', 'keep_down', 'keeper')
mos('n', M(), 1800, -1450, P['wkn'], P['llog'], 'keep_down', 'set_n', 'VSS', 'off while set_n is low')
mos('p', M(), 2200, -1950, P['whp'], P['lidle'], 'hold_n', 'dout', 'VDD', 'feedback inverter,\nalso feeds completion')
mos('n', M(), 2200, -1700, P['whn'], P['llog'], 'hold_n', 'dout', 'VSS', 'feedback inverter')

# completion, done = (set and dout) or (reset and not dout)
group('completion', 3000, -2120)
mos('p', M(), 3600, -1950, P['wop'], P['ldone1'], 'done_up1', 'set_n', 'VDD', 'oai22 series pull-up, off\nwhen idle, shorter than\nits twin: a read of 1\nends later')
mos('p', M(), 3600, -1800, P['wop'], P['llog'], 'done', 'hold_n', 'done_up1', 'hold_n falls only once\ndout has risen')
mos('p', M(), 3900, -1950, P['wop'], P['ldone'], 'done_up2', 'reset_n', 'VDD', 'oai22 series pull-up,\noff when idle')
mos('p', M(), 3900, -1800, P['wop'], P['llog'], 'done', 'dout', 'done_up2', 'waits for dout to fall')
mos('n', M(), 3600, -1600, P['won'], P['llog'], 'done', 'set_n', 'done_down', 'oai22 pull-down')
mos('n', M(), 3900, -1600, P['won'], P['llog'], 'done', 'hold_n', 'done_down', 'oai22 pull-down')
mos('n', M(), 3600, -1400, P['won'], P['llog'], 'done_down', 'reset_n', 'VSS', 'oai22 pull-down')
mos('n', M(), 3900, -1400, P['won'], P['llog'], 'done_down', 'dout', 'VSS', 'oai22 pull-down')

# wire loads
group('wire loads', 3000, -1220)
for i, (net, c) in enumerate([('int_bl', '1f'), ('int_ref', '1f'), ('latch_set_n', '0.5f'), ('latch_reset_n', '0.5f'), ('set_n', '0.3f'), ('reset_n', '0.3f'), ('foot', '0.5f'),
                              ('hold_n', '0.3f'), ('dout', '0.5f'), ('done', '0.5f')]):
    cap(3000 + 100 * i, -1100, net, c)
texts.append('T {int_bl and int_ref run across the four pairs} 3000 -1020 0 0 0.2 0.2 {}')

for i, (k, nm) in enumerate(ports):
    out.append(f'C {{{k}.sym}} -300 {-2100 + 30 * i} 0 0 {{name=p{i + 1} lab={nm}}}')
print('\n'.join(out[:1] + texts + out[1:]))
