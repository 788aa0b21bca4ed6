# model: no slow real pole once the light range's two slow poles met

What failed: with the mirror's face raised (Rs 86.8 um, the kept segment
4.3 um), the model bench stopped at tt and ff_cold: "the closed loop has
no slow real pole with a residue" (`signoff sim signoff/ensmill.toml model
--corner tt,ss_cold,sf_cold,ss_hot,ff_cold`), so the rows model_ugf and
model_ugf_bare were not measured.

Cause: the light and bare ranges' two slow closed-loop poles, about
430 kHz and 480 kHz at 1.2 V in, met and split into a conjugate pair
with |Im p| / |Re p| = 0.04 (tt, bare, ground return) to 0.12 (ff_cold);
doublets() took only poles with |Im p| under 1e-3 |p|. A first cut that
took pairs under 0.1 |Re p| still stopped at ff_cold (0.12).

Fix: a pair under 0.25 |Re p| (damping ratio over 0.97) is one doublet,
its tail 2 Re(r/p) / h0 (model/ensmill_model.py, NEAR_REAL; a test of such
a pair and of a ringing one).
