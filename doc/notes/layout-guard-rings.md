# Shared guard rings

Kit devices placed by Magic's procedures each carry their own ptap guard ring. Equal nfets on a 2.1 um pitch share their rings without a DRC error, because the overlapping ring sides are identical, and the switch row uses this. Two res_high_po_5p73 resistors of different lengths on a 6.86 um pitch failed Magic's "can't abut or partially overlap between subcells" check, because one ring side only partly covers the other. The octature resistors are therefore on a 7.4 um pitch, where the rings stand 0.37 um apart (the tap spacing is 0.27 um).
