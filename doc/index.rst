azurine-spot reference manual
=============================

.. toctree::
   :maxdepth: 1

   photodiode
   input_mirror
   wta_element
   output_load
   group_sink
   merge_switch
   bias_reference
   bias_decap
   tile
   tile_bench
   supply
   mismatch
   design_review
