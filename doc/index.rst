azurine-spot reference manual
=============================

.. toctree::
   :maxdepth: 1

   wta_element
   mismatch
   design_review
