* iread
.end
