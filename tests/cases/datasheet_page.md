# Test page

Text above the results stays.

<!-- results: written by make datasheet -->
An older table that is replaced.
<!-- end of results -->

Text below the results stays.

<!-- product: written by make datasheet -->
An older table that is replaced.
<!-- end of product -->

Text below the product table stays.
