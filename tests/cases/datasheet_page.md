# Test page

Text above the results stays.

<!-- results: written by make datasheet -->
An older table that is replaced.
<!-- end of results -->

Text below the results stays.
