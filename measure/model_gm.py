"""The model's gm_ratio alone (signoff command bench `model_gm`), run once for each corner.

1. bench/model_gm.inc on the transistors ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), in
   $SIGNOFF_DIR/xtor: the model bench's operating point and its single-pair gm sweeps
   (TM_POFF, n-pair alone; TM_NOFF, p-pair alone), the two sweeps in two ngspice processes side
   by side (xtor/m1, xtor/m2), which halves the bench's time where cores are free (the faults).
2. gmn, vcn, wn, gmp, vcp, wp fitted to those sweeps (measure/model_fit.py), as the model bench
   fits them. Every other card parameter is the model's default (the tt card, in
   model/poise_rail.va). At 100 kHz the gain is gm / (2 pi f Cm) but for a few parts in 1e5
   that these set, so the ratio comes out that close to the model bench's, which fits the
   whole card.
3. The compiled model in its normal-mode sweep over 0 V to VDD, in $SIGNOFF_DIR/model.
4. Figure: gm_ratio, the model's total gm max/min over that sweep.

    python3 measure/model_gm.py            (environment as signoff sets it)
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import model_fit  # noqa: E402
from measure.model_bench import normal_sweep, transistors_then_model  # noqa: E402
from measure.tables import BadInput, fail, show  # noqa: E402

GM_CARD = ("gmn", "vcn", "wn", "gmp", "vcp", "wp", "cm")


def fit(run, vdd, vddd):
    return model_fit.fit_gm(run)


def main():
    _, _, model = transistors_then_model(fit, ("dc.txt", "sweep.txt"), bench="model_gm",
                                         runs="model_gm.inc", names=GM_CARD, script="model_gm.py",
                                         split=(1, 2))
    ratio, _ = normal_sweep(model)
    show({"gm_ratio": ratio})


if __name__ == "__main__":
    try:
        main()
    except BadInput as e:
        fail(str(e), [("gm_ratio", "1e9")])
