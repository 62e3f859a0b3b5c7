* The cells of bench ctrl_bench
