"""Current-mode primitives for IHP SG13G2"""
