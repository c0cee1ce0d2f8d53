"""wacbiasguard: 10 uA reference with a P+ guard ring on IHP SG13G2."""
