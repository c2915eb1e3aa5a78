#!/usr/bin/env python3
"""Types out the regular trim-chain schematic: python3 alfbiasref_trimres.py OUT.sch"""
import sys
out = []
out.append('v {xschem version=3.4.5 file_version=1.2}')
out.append('G {}')
out.append('K {type=subcircuit\nformat="@name @pinlist @symname w=@w l=@l wsw=@wsw"\ntemplate="w=1.41 l=13.73 wsw=104"\n}')
out.append('V {}')
out.append('S {.param w=1.41 l=13.73 wsw=104\n.param n0=\\{max(1,floor(wsw/4+0.5))\\}\n.param n1=\\{max(1,floor(wsw/8+0.5))\\}\n.param n2=\\{max(1,floor(wsw/16+0.5))\\}\n.param n3=\\{max(1,floor(wsw/32+0.5))\\}\n.param n4=\\{max(1,floor(wsw/64+0.5))\\}\n.param n5=\\{max(1,floor(wsw/128+0.5))\\}}')
out.append('E {}')
n = 0
def lab(x, y, name, flip=0):
    global n
    n += 1
    out.append('C {devices/lab_pin.sym} %d %d 0 %d {name=p%d sig_type=std_logic lab=%s}' % (x, y, flip, n, name))

# ports
for i, p in enumerate(['a', 'b', 'vss'] + ['mag%d' % k for k in range(6)]):
    out.append('C {devices/iopin.sym} %d %d 0 0 {name=p%d lab=%s}' % (-200, -600 + 30 * i, 100 + i, p))

def texts(x, y, s):
    out.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (s, x, y))

def rarray(x, y, name, count, top, bottom, inner):
    # series string of count units from top to bottom
    if count == 1:
        inst = name
        ptop, pbot = top, bottom
    else:
        inst = '%s[%d:0]' % (name, count - 1)
        ptop = '%s,%s[%d:0]' % (top, inner, count - 2)
        pbot = '%s[%d:0],%s' % (inner, count - 2, bottom)
    out.append('C {sky130_fd_pr/res_high_po.sym} %d %d 0 0 {name=%s\nW=w\nL=l\nmodel=res_high_po\nspiceprefix=X\nmult=1}' % (x, y, inst))
    lab(x, y - 30, ptop)
    lab(x, y + 30, pbot)
    lab(x - 20, y, 'vss')

texts(-200, -700, 'written by xschem/alfbiasref_trimres.py, do not edit')

x0 = 0
rarray(x0, -300, 'RF', 77, 'a', 'h', 'f')
out.append('C {sky130_fd_pr/res_high_po.sym} %d %d 0 0 {name=RH[3:0]\nW=w\nL=l\nmodel=res_high_po\nspiceprefix=X\nmult=1}' % (x0 + 150, -300))
lab(x0 + 150, -330, 'h*4')
lab(x0 + 150, -270, 's5*4')
lab(x0 + 130, -300, 'vss')
texts(x0 + 30, -360, 'fixed part, 77 units and four in parallel: R(code) = (140.25 - code) units')
texts(x0 + 30, -250, 'one unit throughout so segment ratios hold')

# binary segments and bypass switches
nets = ['s5', 's4', 's3', 's2', 's1', 's0', 'b']
for k, bit in enumerate(range(5, -1, -1)):
    count = 2 ** bit
    x = 300 + 300 * k
    if bit < 2:
        # lsb segments from two parallel strings of twice the units: four times the area
        # halves the spread of the top current steps, which sit next to the 1.4 % limit
        rarray(x, -300, 'R%dX' % bit, 2 * count, nets[k], nets[k + 1], 'u%d' % bit)
        rarray(x + 60, -300, 'R%dY' % bit, 2 * count, nets[k], nets[k + 1], 'v%d' % bit)
    else:
        rarray(x, -300, 'R%d' % bit, count, nets[k], nets[k + 1], 't%d' % bit)
    div = 2 ** bit
    width = 'wsw/%d' % div if div > 1 else 'wsw'
    fingers = 'n%d' % bit
    drain = 'int((%s+1)/2)' % fingers
    source = 'int((%s+2)/2)' % fingers
    out.append(
        'C {sky130_fd_pr/nfet_01v8.sym} %d %d 0 0 {name=M%d\nL=0.2\nW="\'%s\'"\nnf="\'%s\'"\nmult=1\n'
        'ad="\'%s*%s/%s*0.29\'"\npd="\'2*%s*(%s/%s+0.29)\'"\n'
        'as="\'%s*%s/%s*0.29\'"\nps="\'2*%s*(%s/%s+0.29)\'"\n'
        'nrd="\'0.29/%s\'" nrs="\'0.29/%s\'"\nsa=0 sb=0 sd=0\nmodel=nfet_01v8\nspiceprefix=X}'
        % (x + 100, -100, bit, width, fingers,
           drain, width, fingers, drain, width, fingers,
           source, width, fingers, source, width, fingers, '(%s)' % width, '(%s)' % width))
    lab(x + 120, -130, nets[k], 1)
    lab(x + 120, -70, nets[k + 1], 1)
    lab(x + 80, -100, 'mag%d' % bit)
    lab(x + 120, -100, 'vss', 1)
    texts(x + 130, -60, 'w = wsw/%d so ron/r matches every segment' % div if div > 1 else 'w = wsw, widest switch on the lsb')

open(sys.argv[1], 'w').write('\n'.join(out) + '\n')
