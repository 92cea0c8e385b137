"""cosim.py: gs_cal's d_cosim file for a wake deck that a bench of the
project writes itself (the model bench's wake, the datasheet's wakewave,
the noisy wake).

ngspice lowercases the d_cosim .model line, so an absolute path with
capitals in it (a clone in a mktemp folder, say) does not open, and the
wake then never finishes its calibration. cosim_body links build/gs_cal.vvp
into the folder that ngspice runs the deck from and names it there by the
relative, lowercase path ./gs_cal.vvp; the deck's other $ROOT paths
(includes, which ngspice does not lowercase) stay absolute. signoff does
the same for the decks that it runs itself (benches/wake.sp in the wake
bench); benches/loop.py links its own with link_cosim.
"""
import os

COSIM_VVP = "$ROOT/build/gs_cal.vvp"


def link_cosim(root, deckdir):
    """Link root/build/gs_cal.vvp into deckdir as gs_cal.vvp (replacing a
    link left there); the link's path. FileNotFoundError when the file is
    missing."""
    vvp = os.path.join(root, "build", "gs_cal.vvp")
    if not os.path.isfile(vvp):
        raise FileNotFoundError(f"{vvp} is missing (make rtl builds it)")
    os.makedirs(deckdir, exist_ok=True)
    link = os.path.join(deckdir, "gs_cal.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(os.path.abspath(vvp), link)
    return link


def cosim_body(root, body, deckdir):
    """body with COSIM_VVP as ./gs_cal.vvp (a link in deckdir to
    root/build/gs_cal.vvp) and every other $ROOT as root. Raises
    RuntimeError when the file is missing or the body does not name it."""
    if not os.path.isfile(os.path.join(root, "build", "gs_cal.vvp")):
        raise RuntimeError("wake: build/gs_cal.vvp is missing (make rtl)")
    if COSIM_VVP not in body:
        raise RuntimeError(f"wake: the deck does not name {COSIM_VVP}")
    link_cosim(root, deckdir)
    return body.replace(COSIM_VVP, "./gs_cal.vvp").replace("$ROOT", root)
