azurine-spot reference manual
=============================

.. toctree::
   :maxdepth: 1

   wta_element
   input_mirror
   supply
   mismatch
   design_review
