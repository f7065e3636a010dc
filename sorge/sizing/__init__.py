"""The CRR's design equations and, later, the sizer built on them."""
