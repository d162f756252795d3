magic
rect 0 0 96 680
<< end >>
