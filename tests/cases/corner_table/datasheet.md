# Results

<!-- corner table: begin -->
<!-- corner table: end -->

Text after the table.
