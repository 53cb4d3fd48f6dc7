* KLU, the sparse solver, for decks with long transients on the extracted core
* Included by those decks. In osc and bounce it gave the same figures to the
* digits printed in a sixth to a quarter less time (Runs outside CI, "Time of
* the whole-circuit benches"). Decks with .noise keep the default solver,
* which KLU breaks.
.options klu
