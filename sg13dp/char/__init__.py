# ------------------------------------------------------------------------
# __init__.py  NLDM characteriser of the sg13dp row cells
# ------------------------------------------------------------------------


class CharError(RuntimeError):
    """A run or a measurement that cannot give a trustworthy figure."""
