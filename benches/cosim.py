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
bench), and benches/loop.py for its own.
"""
import os

COSIM_VVP = "$ROOT/build/gs_cal.vvp"


def cosim_body(root, body, deckdir):
    """body with COSIM_VVP as ./gs_cal.vvp (a link in deckdir to
    root/build/gs_cal.vvp) and every other $ROOT as root. Raises
    RuntimeError when the file is missing or the body does not name it."""
    vvp = os.path.join(root, "build", "gs_cal.vvp")
    if not os.path.isfile(vvp):
        raise RuntimeError("wake: build/gs_cal.vvp is missing (make rtl)")
    if COSIM_VVP not in body:
        raise RuntimeError(f"wake: the deck does not name {COSIM_VVP}")
    os.makedirs(deckdir, exist_ok=True)
    link = os.path.join(deckdir, "gs_cal.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(os.path.abspath(vvp), link)
    return body.replace(COSIM_VVP, "./gs_cal.vvp").replace("$ROOT", root)
