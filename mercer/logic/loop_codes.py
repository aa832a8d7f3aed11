from .registers import FIELDS

ICP_CODE = FIELDS["LOOP"]["icp"]["reset"]
RSEL_CODE = FIELDS["LOOP"]["rsel"]["reset"]
