# extraguard placement site: double height (2 x 3.78 um) on the kit's 0.48 um site width.
# VSS rails on both outer edges, VDD in the middle. Use with the kit's CoreSite as the main
# site: initialize_floorplan ... -site CoreSite -additional_sites exg_site
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE exg_site
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 7.56 ;
END exg_site

END LIBRARY
