CI: the crossing configuration ran whole under make signoff
===========================================================

The crossing corners were first kept in a configuration under signoff/, beside
the sign-off configuration. ``make signoff`` runs every configuration it finds
there, so the CI run on commit 44d2a4b signed off signoff/biequad.toml (SIGNOFF
OPEN, the same open items as before) and then started every row of the
crossing configuration at all seven of its corners. We stopped that run 50
minutes after CI started, with 15,810 s of CPU in all, and it ended with exit 1.

The crossing configuration now lives in benches/, like the whole-loop and
preset mismatch configurations, which only their make targets read. CI signs
off signoff/biequad.toml alone.
