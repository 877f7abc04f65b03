# Full test page

Text above every block stays.

<!-- ports: written by make datasheet -->
<!-- end of ports -->

<!-- supplies: written by make datasheet -->
<!-- end of supplies -->

<!-- results: written by make datasheet -->
<!-- end of results -->

<!-- product: written by make datasheet -->
<!-- end of product -->

<!-- ring: written by make datasheet -->
<!-- end of ring -->

<!-- layout: written by make datasheet -->
<!-- end of layout -->

<!-- loop: written by make datasheet -->
<!-- end of loop -->

<!-- model: written by make datasheet -->
An older table that is replaced.
<!-- end of model -->

<!-- registers: written by make datasheet -->
<!-- end of registers -->

<!-- logic: written by make datasheet -->
<!-- end of logic -->

<!-- plots: written by make datasheet -->
<!-- end of plots -->

Text below every block stays.
