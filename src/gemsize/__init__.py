"""gm/ID sizing, netlists and layouts of a digitally controlled baseband VGA in IHP SG13G2."""

__version__ = "0.1.0"
