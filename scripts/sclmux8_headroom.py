"""Usage: python scripts/sclmux8_headroom.py [S2 pair length um, default 12]

Headroom of a one-tail STSCL 8:1 (sclmux4's tree plus an S2 pair at the bottom) at the 15 PVT
corners of tech/stscl.yaml, beside sclmux4. All select and data inputs at the worst path (every
on device of the tree at its gate high), bias from romux_sclbias with I_tail and V_SW of
tech/stscl.yaml. Measures the tail's drain node t, the mid node tm, the tail current and the
output swing."""
import sys, os, subprocess, tempfile
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..'))
from romux import stscl as S, cells as C
o = S.op(); p = S.study()['pvt']
L_S2 = float(sys.argv[1]) if len(sys.argv) > 1 else 12.0
def mux8():
    L = [".SUBCKT sclmux8 " + " ".join(f"A{i}_P A{i}_N" for i in range(8)) + " S0_P S0_N S1_P S1_N S2_P S2_N X_P X_N VBN1 VBN2 VBP VDD VSS",
         "MLP X_P VBP VDD X_P sg13_lv_pmos w=0.3u l=1u", "MLN X_N VBP VDD X_N sg13_lv_pmos w=0.3u l=1u"]
    L = [L[0], "XLP X_P VBP VDD X_P sg13_lv_pmos w=0.3u l=1u", "XLN X_N VBP VDD X_N sg13_lv_pmos w=0.3u l=1u"]
    for i in range(8):
        L += [f"XD{i}P X_N A{i}_P c{i} VSS sg13_lv_nmos w=1u l=0.13u", f"XD{i}N X_P A{i}_N c{i} VSS sg13_lv_nmos w=1u l=0.13u"]
    for j in range(4):
        L += [f"XS0{j}P c{2*j+1} S0_P e{j} VSS sg13_lv_nmos w=0.3u l=1u", f"XS0{j}N c{2*j} S0_N e{j} VSS sg13_lv_nmos w=0.3u l=1u"]
    for j in range(2):
        L += [f"XS1{j}P e{2*j+1} S1_P f{j} VSS sg13_lv_nmos w=0.15u l=4u", f"XS1{j}N e{2*j} S1_N f{j} VSS sg13_lv_nmos w=0.15u l=4u"]
    L += [f"XS2P f1 S2_P t VSS sg13_lv_nmos w=0.15u l={L_S2}u", f"XS2N f0 S2_N t VSS sg13_lv_nmos w=0.15u l={L_S2}u",
          "XT2 t VBN2 tm VSS sg13_lv_nmos w=0.5u l=0.13u", "XT1 tm VBN1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u", ".ENDS"]
    return "\n".join(L) + "\n"
from romux.paths import BUILD, KIT_SPICEINIT, PDK_ROOT
import shutil
RUN = BUILD / "sim" / "sclmux8_headroom"
RUN.mkdir(parents=True, exist_ok=True)
shutil.copy(KIT_SPICEINIT, RUN / ".spiceinit")
rows = []
for lib in p['libs']:
    for T in p['temps']:
        vdd = p['vdd']; lo = vdd - o['v_sw']
        d = [S.hdr(lib, vdd, T, "sclmux8 headroom"), mux8(), f"VDD VDD 0 {vdd}"] + S.bias_lines(vdd)
        hi = lambda b: (f"{vdd}", f"{lo}") if b else (f"{lo}", f"{vdd}")
        # path A7 (S2=S1=S0=1), A7=1 and A7=0; the others opposite
        res = []
        for a in (1, 0):
            pins = []
            for i in range(8):
                pins += list(hi(a if i == 7 else 1 - a))
            for s in range(3):
                pins += list(hi(1))
            res.append(pins)
        for k, pins in enumerate(res):
            for n, v in enumerate(pins):
                d.append(f"V{k}_{n} n{k}_{n} 0 {v}")
            d.append(f"X8_{k} " + " ".join(f"n{k}_{n}" for n in range(len(pins))) + f" xp{k} xn{k} VBN1 VBN2 VBP VDD g8_{k} sclmux8")
            d.append(f"VG8_{k} g8_{k} 0 0")
            # sclmux4 on the same bias, path A3 (S1=S0=1)
            p4 = []
            for i in range(4):
                p4 += list(hi(a if i == 3 else 1 - a)) if False else list(hi((1 - k) if i == 3 else k))
            p4 += list(hi(1)) + list(hi(1))
            for n, v in enumerate(p4):
                d.append(f"VW{k}_{n} m{k}_{n} 0 {v}")
            d.append(f"X4_{k} " + " ".join(f"m{k}_{n}" for n in range(len(p4))) + f" yp{k} yn{k} VBN1 VBN2 VBP VDD g4_{k} romux_sclmux4")
            d.append(f"VG4_{k} g4_{k} 0 0")
        meas = []
        for k in (0, 1):
            meas += [f"let a=v(xp{k})-v(xn{k})", f"echo RES sw8_{k} $&a", f"let a=-i(VG8_{k})", f"echo RES it8_{k} $&a",
                     f"let a=v(x8_{k}.t)", f"echo RES t8_{k} $&a", f"let a=v(x8_{k}.tm)", f"echo RES tm8_{k} $&a",
                     f"let a=v(yp{k})-v(yn{k})", f"echo RES sw4_{k} $&a", f"let a=-i(VG4_{k})", f"echo RES it4_{k} $&a",
                     f"let a=v(x4_{k}.t)", f"echo RES t4_{k} $&a"]
        d.append(".control\nop\n" + "\n".join(meas) + "\necho RES DONE 1\n.endc\n.end\n")
        (RUN / "d.sp").write_text("\n".join(d))
        out = subprocess.run(["ngspice", "-b", "d.sp"], cwd=RUN, capture_output=True, text=True,
                             env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))).stdout
        r = {l.split()[1]: float(l.split()[2]) for l in out.splitlines() if l.startswith("RES ")}
        if "DONE" not in r:
            print(out[-2000:]); sys.exit(1)
        ut = 8.617e-5 * (T + 273.15)
        rows.append((lib, T, r, ut))
vsw = o['v_sw']
print(f"S2 pair L = {L_S2} um; V_SW {vsw} V, I_tail {o['i_tail']} A, VDD 1.20 V")
print("| corner | sclmux8 V(t) mV | V(t)-V(tm) mV | 4 U_T mV | sclmux8 tail nA | sclmux4 tail nA | sclmux8 swing (min of A7=1/0) / V_SW | sclmux4 swing / V_SW | tail saturated (headroom) | swing >= 0.8 V_SW |")
print("|---|---|---|---|---|---|---|---|---|---|")
for lib, T, r, ut in rows:
    sw8 = min(abs(r['sw8_0']), abs(r['sw8_1'])) / vsw
    sw4 = min(abs(r['sw4_0']), abs(r['sw4_1'])) / vsw
    sign = r['sw8_0'] > 0 and r['sw8_1'] < 0
    vt = min(r['t8_0'], r['t8_1']); vds2 = min(r['t8_0'] - r['tm8_0'], r['t8_1'] - r['tm8_1'])
    it8 = min(abs(r['it8_0']), abs(r['it8_1'])); it4 = min(abs(r['it4_0']), abs(r['it4_1']))
    head = vds2 >= 4 * ut and it8 >= 0.9 * it4
    fits = sign and sw8 >= 0.8
    print(f"| {lib}@{T} | {vt*1e3:.0f} | {vds2*1e3:.0f} | {4*ut*1e3:.0f} | {it8*1e9:.2f} | {it4*1e9:.2f} | {sw8:.2f} | {sw4:.2f} | {'yes' if head else 'NO'} | {'yes' if fits else 'NO'} |")
