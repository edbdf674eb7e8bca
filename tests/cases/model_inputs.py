#------------------------------------------------------------------------------
# model_inputs.py  synthetic block logs and netlists with known answers
#------------------------------------------------------------------------------
import numpy as np

RAILS = np.round(np.arange(0.80, 1.905, 0.02), 2)
VI = [0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3]
VO = [-0.3, -0.2, -0.1, 0, 0.1, 0.2, 0.3]
C_UNIT = 231e-15
C_COUPLING = 1.67e-12

# excess current terms k vi^p vo^q, keyed by (p, q)
INPUT_CUBIC = {(3, 0): 2e-4}


def gm_of(rail):
    """Transconductance rising as the square of the overdrive above 0.5 V."""
    return 2e-3 * (rail - 0.5) ** 2


def cell_current(gm, g_out, terms, vi, vo):
    return gm * vi - g_out * vo + sum(k * vi ** p * vo ** q for (p, q), k in terms.items())


def block_log(terms=INPUT_CUBIC, vid=0.15, g_out=5e-6, vo_sweep=VO):
    lines = [f"unit c_unit={C_UNIT:.6e} c_coupling={C_COUPLING:.6e}"]
    for rail in RAILS:
        gm = gm_of(rail)
        lines.append(f"bias rail={rail:.2f} trip={rail / 2:.6f} vid={vid:.6f} cm_ref={rail / 2:.6f}")
        lines.append(f"lock rail={rail:.2f} i_lock={gm * vid:.6e}")
        for vi in VI:
            for vo in vo_sweep:
                current = cell_current(gm, g_out, terms, vi, vo)
                lines.append(f"transfer rail={rail:.2f} vi={vi} vo={vo} i={current:.9e}")
        lines.append(f"ac rail={rail:.2f} g11=1e-13 g21={-gm:.6e} g12=-1e-15 g22={g_out:.6e}")
        lines.append(f"ac rail={rail:.2f} c11=2.4e-14 c21=8e-15 c12=1.7e-15 c22=3.9e-14")
    return "\n".join(lines) + "\n"


NETLIST = """* extracted core with a few capacitors
.subckt filter_core inp inn outp outn vrail vq vss
X0 n1p inn vrail vrail sky130_fd_pr__pfet_01v8_lvt ad=1.35 pd=6.45 as=1.35 ps=6.45 w=6 l=0.35
X1 n1p n1n sky130_fd_pr__cap_mim_m3_1 l=10.6 w=10.6
X2 n1n n1p sky130_fd_pr__cap_mim_m3_1 l=10.6 w=10.6
X3 n1p n1p sky130_fd_pr__cap_mim_m3_1 l=10.6 w=10.6
Cw0 n1p vss 1e-14
Cw1 vss n1n 1e-14
Cw2 n1p n2n 2e-15
Cw3 vq vrail 5e-14
""" + "".join(f"Cw{k + 4} outp vss 1e-16\n" for k in range(30)) + ".ends\n"
